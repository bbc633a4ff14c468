* ------------------------------------------------------------------
* noise.sp  sampled noise of each phase for the model
* ------------------------------------------------------------------
* Body of a deck that model/run_model.py completes with the corner
* header, the cells and cells/sha.spice.  ngspice has no periodic noise
* analysis, so each sampled term is the noise across the capacitor that
* freezes it, from .noise with the switches held at the levels of that
* phase: track (Ch when SH_RST opens), p1 and p3 (Cs when MX_RST opens),
* p2 (Cf when CF_X opens, d = 0) and p4 (Ch when the S/H samples the
* residue).  Every term is an estimate and is integrated to 100 GHz.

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
* capacitor.  With 1 pF they act below about 200 Hz, under the lowest
* frequency of the integration.  1 Tohm let the leakage of the off reset
* switches pull the summing nodes to 0.1 V at ff_hot, and with mismatch
* the outputs railed.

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
Rh1xp xh1.xp vcmi 1g noisy=0
Rh1xn xh1.xn vcmi 1g noisy=0
Rh1fp xh1.ba xh1.xn 1g noisy=0
Rh1fn xh1.bb xh1.xp 1g noisy=0
Bp1 n_p1 0 v = (v(xp1.sa) - v(xp1.xn)) - (v(xp1.sb) - v(xp1.xp))

XH3 h3_vinp h3_vinn h3_resp h3_resn h3_y1p h3_y1n vcmi vcmo ib1
+ lo hi lo hi lo hi lo hi hi lo vdda vssa sha
XP3 h3_y1p h3_y1n p3_y2p p3_y2n vrefp vrefn vcmi vcmo ib2
+ hi lo hi lo lo hi lo hi lo hi lo hi lo lo hi hi lo vdda vssa mx2
Rh3vp h3_vinp vcmo 1meg noisy=0
Rh3vn h3_vinn vcmo 1meg noisy=0
Rh3rp h3_resp vcmo 1meg noisy=0
Rh3rn h3_resn vcmo 1meg noisy=0
Rh3xp xh3.xp vcmi 1g noisy=0
Rh3xn xh3.xn vcmi 1g noisy=0
Rh3fp xh3.ba xh3.xn 1g noisy=0
Rh3fn xh3.bb xh3.xp 1g noisy=0
Bp3 n_p3 0 v = (v(xp3.sa) - v(xp3.xn)) - (v(xp3.sb) - v(xp3.xp))

* ---------------------------------------------------------- P2
* d = 0: Cs bottoms shorted, Cf across OTA2 through CF_X and CF_OUT
XP2 p2_inp p2_inn p2_y2p p2_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi lo hi lo hi hi lo lo hi hi hi lo lo hi vdda vssa mx2
Rp2ip p2_inp vcmo 1meg noisy=0
Rp2in p2_inn vcmo 1meg noisy=0
Rp2xp xp2.xp vcmi 1g noisy=0
Rp2xn xp2.xn vcmi 1g noisy=0
Rp2fp xp2.ga xp2.xn 1g noisy=0
Rp2fn xp2.gb xp2.xp 1g noisy=0
Bp2 n_p2 0 v = (v(xp2.ga) - v(xp2.fa)) - (v(xp2.gb) - v(xp2.fb))

* ---------------------------------------------------------- P4
* Cs flipped to the output, the S/H samples Y2 through SH_LOOP
XP4 p4_inp p4_inn p4_y2p p4_y2n vrefp vrefn vcmi vcmo ib2
+ lo hi lo hi lo hi lo hi lo hi hi lo hi lo hi hi lo vdda vssa mx2
Rp4ip p4_inp vcmo 1meg noisy=0
Rp4in p4_inn vcmo 1meg noisy=0
Rp4xp xp4.xp vcmi 1g noisy=0
Rp4xn xp4.xn vcmi 1g noisy=0
Rp4fp xp4.sa xp4.xn 1g noisy=0
Rp4fn xp4.sb xp4.xp 1g noisy=0
XS4 s4_vinp s4_vinn p4_y2p p4_y2n s4_y1p s4_y1n vcmi vcmo ib1
+ hi lo lo hi hi lo lo hi lo hi vdda vssa sha
Rs4vp s4_vinp vcmo 1meg noisy=0
Rs4vn s4_vinn vcmo 1meg noisy=0
Bp4 n_p4 0 v = (v(xs4.ba) - v(xs4.xn)) - (v(xs4.bb) - v(xs4.xp))

.control
option num_threads=1
op

* ---------------------------------------------------------- terms
* Ten points a decade: ngspice integrates the density between points as a
* power law, which the five-fold finer sweep of the noise bench matched.
foreach term track p1 p3 p2 p4
  noise v(n_$term) Vin dec 10 1k 100G
  let rms = onoise_total
  echo "noise_$term = $&rms"
  destroy all
end
echo "noise: done"
.endc
