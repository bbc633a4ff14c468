OLAN-doubler drawn doubler stage alone on bench phases
* ------------------------------------------------------------------
* mx2_stage.sp  doubling gain of the stage from bench switch lines
* ------------------------------------------------------------------
* The stage's own configuration holds no other block, so the bench
* makes the switch lines, levels and input itself.  Each doubling takes
* two clocks (P1/P2, then P3/P4) and Y1 is a source, so Cs takes the
* same level in P1 and P3.  Pairs of equal d give the gain.
.option reltol=3e-5 vntol=3e-7 abstol=1e-13

* tclk must equal the clock that scripts/stage_phases.py writes the lines for
.param tclk   = 250n
.param tramp  = 0.4u
.param tstart = 0.6u
.param tdbl   = {2 * tclk}
.param tstop  = {tstart + 7 * tdbl}

* ---------------------------------------------------------- supplies
Vdda  vdda 0 pwl(0 0 {tramp} {vdd})
Vssa  vssa 0 0
Vrefp refp_src 0 pwl(0 0 {tramp} 1.3)
Rrefp refp_src vrefp 10
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 {tramp} 0.5)
Rrefn refn_src vrefn 10
Crefn vrefn 0 1n
Vcmi  cmi_src 0 pwl(0 0 {tramp} 0.6)
Rcmi  cmi_src vcmi 1k
Ccmi  vcmi 0 10p
Vcmo  cmo_src 0 pwl(0 0 {tramp} 0.9)
Rcmo  cmo_src vcmo 1k
Ccmo  vcmo 0 10p
* 10 uA sunk from IBIAS by a bench mirror, as the bias block does
Iref  vdda nref pwl(0 0 {tramp} 10u)
XMref nref  nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsnk ibias nref vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------- input
* A first doubling of a zero input warms the stage up after its reset,
* then (V, d): (-0.195, 0) (0.195, 0) (0.205, +1) (0.795, +1)
* (-0.795, -1) (-0.205, -1); each level stands from the P4 before its
* doubling to the end of its P3, through 100 ohm
.param v0 = -0.195
.param v1 = 0.195
.param v2 = 0.205
.param v3 = 0.795
.param v4 = -0.795
.param v5 = -0.205
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam v0 = {v0}
.csparam v1 = {v1}
.csparam v2 = {v2}
.csparam v3 = {v3}
.csparam v4 = {v4}
.csparam v5 = {v5}
Vinp inp_src 0 pwl(0 0 {tramp} 0.9
+ {tstart + 0*tdbl + 1.5*tclk} 0.9  {tstart + 0*tdbl + 1.5*tclk + 0.1n} {0.9 + v0/2}
+ {tstart + 1*tdbl + 1.5*tclk} {0.9 + v0/2}  {tstart + 1*tdbl + 1.5*tclk + 0.1n} {0.9 + v1/2}
+ {tstart + 2*tdbl + 1.5*tclk} {0.9 + v1/2}  {tstart + 2*tdbl + 1.5*tclk + 0.1n} {0.9 + v2/2}
+ {tstart + 3*tdbl + 1.5*tclk} {0.9 + v2/2}  {tstart + 3*tdbl + 1.5*tclk + 0.1n} {0.9 + v3/2}
+ {tstart + 4*tdbl + 1.5*tclk} {0.9 + v3/2}  {tstart + 4*tdbl + 1.5*tclk + 0.1n} {0.9 + v4/2}
+ {tstart + 5*tdbl + 1.5*tclk} {0.9 + v4/2}  {tstart + 5*tdbl + 1.5*tclk + 0.1n} {0.9 + v5/2})
Vinn inn_src 0 pwl(0 0 {tramp} 0.9
+ {tstart + 0*tdbl + 1.5*tclk} 0.9  {tstart + 0*tdbl + 1.5*tclk + 0.1n} {0.9 - v0/2}
+ {tstart + 1*tdbl + 1.5*tclk} {0.9 - v0/2}  {tstart + 1*tdbl + 1.5*tclk + 0.1n} {0.9 - v1/2}
+ {tstart + 2*tdbl + 1.5*tclk} {0.9 - v1/2}  {tstart + 2*tdbl + 1.5*tclk + 0.1n} {0.9 - v2/2}
+ {tstart + 3*tdbl + 1.5*tclk} {0.9 - v2/2}  {tstart + 3*tdbl + 1.5*tclk + 0.1n} {0.9 - v3/2}
+ {tstart + 4*tdbl + 1.5*tclk} {0.9 - v3/2}  {tstart + 4*tdbl + 1.5*tclk + 0.1n} {0.9 - v4/2}
+ {tstart + 5*tdbl + 1.5*tclk} {0.9 - v4/2}  {tstart + 5*tdbl + 1.5*tclk + 0.1n} {0.9 - v5/2})
Rinp inp_src y1p 100
Rinn inn_src y1n 100

* ---------------------------------------------------------- switch lines
* PWL lines from scripts/stage_phases.py: 4 ns non-overlap, early lines
* 2 ns ahead, 0.3 ns edges.  Before the first doubling OTA2 is held in
* reset with Cf parked, as in acquisition.  Each line reaches its pins
* through 200 ohm.
.include $ROOT/benches/mx2_stage_phases.inc
Rmxrst  l_mxrst  mxrst  200
Rcsin   l_csin   csin   200
Rcfx    l_cfx    cfx    200
Rcfout  l_cfout  cfout  200
Rcsrefp l_csrefp csrefp 200
Rcsrefn l_csrefn csrefn 200
Rcsrefz l_csrefz csrefz 200
Rcsout  l_csout  csout  200
Rcfcm   l_cfcm   cfcm   200
Rmxrstb  l_mxrstb  mxrstb  200
Rcsinb   l_csinb   csinb   200
Rcfoutb  l_cfoutb  cfoutb  200
Rcsrefpb l_csrefpb csrefpb 200
Rcsrefnb l_csrefnb csrefnb 200
Rcsrefzb l_csrefzb csrefzb 200
Rcsoutb  l_csoutb  csoutb  200
Rcfcmb   l_cfcmb   cfcmb   200

* ---------------------------------------------------------- stage
XMX2 y1p y1n y2p y2n vrefp vrefn vcmi vcmo ibias
+ mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb
+ csout csoutb cfx cfout cfoutb cfcm cfcmb vdda vssa mx2

* next stage: the S/H's hold capacitor and the comparator gates on Y2
XCLP y2p vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCLN y2n vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.tran 0.2n {tstop} 0 2n
.save v(y2p) v(y2n)

.control
option num_threads=1
option klu
run
let y2 = v(y2p) - v(y2n)

* ---------------------------------------------------------- residues
* Y2 is read at the end of each P4 after the warm-up
let levels = vector(6)
let levels[0] = v0
let levels[1] = v1
let levels[2] = v2
let levels[3] = v3
let levels[4] = v4
let levels[5] = v5
let res = vector(6)
let k = 0
let failed = 0
while k < 6
  let t4 = tstart + 2 * tclk * (k + 1) + 2 * tclk - 4n
  let r = 0
  meas tran r find y2 at=$&t4
  if r = 0
    let failed = 1
  end
  let res[k] = r
  let k = k + 1
end
if failed = 1
  echo "mx2_stage: a residue could not be read"
  quit 1
end

* ---------------------------------------------------------- gain error
let worst = 0
let j = 0
while j < 3
  let gain = (res[2*j + 1] - res[2*j]) / (2 * (levels[2*j + 1] - levels[2*j]))
  let error_pct = abs(gain - 1) * 100
  if error_pct > worst
    let worst = error_pct
  end
  let j = j + 1
end
let loop = (res[0] + res[1]) / 2 * 1e3
echo "loop_offset_mv = $&loop"
echo "gain_error_pct = $&worst"
.endc
.end
