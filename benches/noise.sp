OLAN-doubler input noise estimate from frozen phases
* ------------------------------------------------------------------
* noise.sp  input-referred noise estimate from .noise
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so each sampled term is the
* noise across the capacitor that freezes it, from .noise with the
* switches held at the levels of that phase:
*   track  S/H acquiring the input, across Ch when SH_RST opens
*   p1     S/H holding, across Cs when MX_RST opens in P1 (Cf on X2)
*   p3     the same in P3, Cf off the summing node
*   p2     across Cf when CF_X opens at the end of P2 (d = 0)
*   p4     across Ch when the S/H samples the residue in P4
* Each cycle adds p1 + p3 + p2 + p4 to the next residue, which reaches
* the input through a gain of 1/4 per cycle, so the input sees
* track + (p1 + p3 + p2 + p4) / 3.  Every term is integrated to 10 and
* 100 GHz to show that it has converged.
.include $ROOT/cells/sha.spice
.include $ROOT/cells/mx2.spice

.param von  = {vdd}
.param voff = 0

* ---------------------------------------------------------- shared
Vdda  vdda 0 {vdd}
Vssa  vssa 0 0
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.5
Iib   0 ibias 10u
XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda vssa bias
Vhi   hi 0 {von}
Vlo   lo 0 {voff}

* Summing nodes with no DC path in a phase get a noiseless 1 Gohm to
* VCMI and, where the OTA is in a loop, another across the feedback
* capacitor, which sets the operating point and is open above 200 Hz.
* With 1 Tohm the junction leakage at ff_hot pulled the summing nodes
* to about 0.1 V.

* ---------------------------------------------------------- track
* SH_RST and SH_IN on, input at mid-scale through the 100 ohm source
Vin   in_src 0 0.9 ac 1
Rinp  in_src t_vinp 100
Rinn  in_src t_vinn 100
XTRK t_vinp t_vinn t_resp t_resn t_y1p t_y1n vcmi vcmo ib1
+ hi lo hi lo lo hi lo hi lo hi vdda vssa sha
Rtrp t_resp vcmo 1meg noisy=0
Rtrn t_resn vcmo 1meg noisy=0
Btrk n_track 0 v = (v(xtrk.ba) - v(xtrk.xn)) - (v(xtrk.bb) - v(xtrk.xp))

* ---------------------------------------------------------- P1 and P3
* S/H in hold drives Cs through CS_IN; MX_RST holds the summing node
XH1 h1_vinp h1_vinn h1_resp h1_resn h1_y1p h1_y1n vcmi vcmo ib1
+ lo hi lo hi lo hi lo hi hi lo vdda vssa sha
XP1 h1_y1p h1_y1n p1_y2p p1_y2n vrefp vrefn vcmi vcmo ib2
+ hi lo hi lo lo hi lo hi lo hi lo hi hi lo hi hi lo vdda vssa mx2
Rh1vp h1_vinp vcmo 1meg noisy=0
Rh1vn h1_vinn vcmo 1meg noisy=0
Rh1rp h1_resp vcmo 1meg noisy=0
Rh1rn h1_resn vcmo 1meg noisy=0
Rh1xp xh1.xp vcmi 1e9 noisy=0
Rh1xn xh1.xn vcmi 1e9 noisy=0
Rh1fp xh1.ba xh1.xn 1e9 noisy=0
Rh1fn xh1.bb xh1.xp 1e9 noisy=0
Bp1 n_p1 0 v = (v(xp1.sa) - v(xp1.xn)) - (v(xp1.sb) - v(xp1.xp))

XH3 h3_vinp h3_vinn h3_resp h3_resn h3_y1p h3_y1n vcmi vcmo ib1
+ lo hi lo hi lo hi lo hi hi lo vdda vssa sha
XP3 h3_y1p h3_y1n p3_y2p p3_y2n vrefp vrefn vcmi vcmo ib2
+ hi lo hi lo lo hi lo hi lo hi lo hi lo lo hi hi lo vdda vssa mx2
Rh3vp h3_vinp vcmo 1meg noisy=0
Rh3vn h3_vinn vcmo 1meg noisy=0
Rh3rp h3_resp vcmo 1meg noisy=0
Rh3rn h3_resn vcmo 1meg noisy=0
Rh3xp xh3.xp vcmi 1e9 noisy=0
Rh3xn xh3.xn vcmi 1e9 noisy=0
Rh3fp xh3.ba xh3.xn 1e9 noisy=0
Rh3fn xh3.bb xh3.xp 1e9 noisy=0
Bp3 n_p3 0 v = (v(xp3.sa) - v(xp3.xn)) - (v(xp3.sb) - v(xp3.xp))

* ---------------------------------------------------------- P2
* d = 0: Cs bottoms shorted, Cf across OTA2 through CF_X and CF_OUT
XP2 p2_inp p2_inn p2_y2p p2_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi lo hi lo hi hi lo lo hi hi hi lo lo hi vdda vssa mx2
Rp2ip p2_inp vcmo 1meg noisy=0
Rp2in p2_inn vcmo 1meg noisy=0
Rp2xp xp2.xp vcmi 1e9 noisy=0
Rp2xn xp2.xn vcmi 1e9 noisy=0
Rp2fp xp2.ga xp2.xn 1e9 noisy=0
Rp2fn xp2.gb xp2.xp 1e9 noisy=0
Bp2 n_p2 0 v = (v(xp2.ga) - v(xp2.fa)) - (v(xp2.gb) - v(xp2.fb))

* ---------------------------------------------------------- P4
* Cs flipped to the output, the S/H samples Y2 through SH_LOOP
XP4 p4_inp p4_inn p4_y2p p4_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi lo hi lo hi lo hi hi lo hi lo hi hi lo vdda vssa mx2
Rp4ip p4_inp vcmo 1meg noisy=0
Rp4in p4_inn vcmo 1meg noisy=0
Rp4xp xp4.xp vcmi 1e9 noisy=0
Rp4xn xp4.xn vcmi 1e9 noisy=0
Rp4fp xp4.sa xp4.xn 1e9 noisy=0
Rp4fn xp4.sb xp4.xp 1e9 noisy=0
XS4 s4_vinp s4_vinn p4_y2p p4_y2n s4_y1p s4_y1n vcmi vcmo ib1
+ hi lo lo hi hi lo lo hi lo hi vdda vssa sha
Rs4vp s4_vinp vcmo 1meg noisy=0
Rs4vn s4_vinn vcmo 1meg noisy=0
Bp4 n_p4 0 v = (v(xs4.ba) - v(xs4.xn)) - (v(xs4.bb) - v(xs4.xp))

.control
option num_threads=1
op

* ---------------------------------------------------------- terms
* each term to 10 and 100 GHz, kept in variables across the plots
noise v(n_track) Vin dec 20 1k 10G
let v2 = onoise_total^2
set track_10g = "$&v2"
noise v(n_track) Vin dec 20 1k 100G
let v2 = onoise_total^2
set track_100g = "$&v2"

noise v(n_p1) Vin dec 20 1k 10G
let v2 = onoise_total^2
set p1_10g = "$&v2"
noise v(n_p1) Vin dec 20 1k 100G
let v2 = onoise_total^2
set p1_100g = "$&v2"

noise v(n_p3) Vin dec 20 1k 10G
let v2 = onoise_total^2
set p3_10g = "$&v2"
noise v(n_p3) Vin dec 20 1k 100G
let v2 = onoise_total^2
set p3_100g = "$&v2"

noise v(n_p2) Vin dec 20 1k 10G
let v2 = onoise_total^2
set p2_10g = "$&v2"
noise v(n_p2) Vin dec 20 1k 100G
let v2 = onoise_total^2
set p2_100g = "$&v2"

noise v(n_p4) Vin dec 20 1k 10G
let v2 = onoise_total^2
set p4_10g = "$&v2"
noise v(n_p4) Vin dec 20 1k 100G
let v2 = onoise_total^2
set p4_100g = "$&v2"

* ---------------------------------------------------------- convergence
let worst_ratio = 0
let v2_10g = $track_10g
let v2_100g = $track_100g
let uv = sqrt(v2_100g) * 1e6
let uv_10g = sqrt(v2_10g) * 1e6
let ratio = sqrt(v2_100g / v2_10g)
if ratio > worst_ratio
  let worst_ratio = ratio
end
echo "track_noise_uv = $&uv"
echo "track_noise_10g_uv = $&uv_10g"

let v2_10g = $p1_10g
let v2_100g = $p1_100g
let uv = sqrt(v2_100g) * 1e6
let uv_10g = sqrt(v2_10g) * 1e6
let ratio = sqrt(v2_100g / v2_10g)
if ratio > worst_ratio
  let worst_ratio = ratio
end
echo "p1_noise_uv = $&uv"
echo "p1_noise_10g_uv = $&uv_10g"

let v2_10g = $p3_10g
let v2_100g = $p3_100g
let uv = sqrt(v2_100g) * 1e6
let uv_10g = sqrt(v2_10g) * 1e6
let ratio = sqrt(v2_100g / v2_10g)
if ratio > worst_ratio
  let worst_ratio = ratio
end
echo "p3_noise_uv = $&uv"
echo "p3_noise_10g_uv = $&uv_10g"

let v2_10g = $p2_10g
let v2_100g = $p2_100g
let uv = sqrt(v2_100g) * 1e6
let uv_10g = sqrt(v2_10g) * 1e6
let ratio = sqrt(v2_100g / v2_10g)
if ratio > worst_ratio
  let worst_ratio = ratio
end
echo "p2_noise_uv = $&uv"
echo "p2_noise_10g_uv = $&uv_10g"

let v2_10g = $p4_10g
let v2_100g = $p4_100g
let uv = sqrt(v2_100g) * 1e6
let uv_10g = sqrt(v2_10g) * 1e6
let ratio = sqrt(v2_100g / v2_10g)
if ratio > worst_ratio
  let worst_ratio = ratio
end
echo "p4_noise_uv = $&uv"
echo "p4_noise_10g_uv = $&uv_10g"

* ---------------------------------------------------------- estimate
let v2_in = $track_100g + ($p1_100g + $p3_100g + $p2_100g + $p4_100g) / 3
let input_noise_lsb = sqrt(v2_in) / 1.5625e-3
echo "noise: an estimate from .noise of frozen phases, not a periodic noise analysis"
echo "convergence_ratio = $&worst_ratio"
echo "input_noise_lsb = $&input_noise_lsb"
.endc
.end
