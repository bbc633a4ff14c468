* ------------------------------------------------------------------
* threshold.sp  both comparator thresholds from one strobed ramp
* ------------------------------------------------------------------
* Body of a deck that model/run_model.py completes with the corner
* header and the cells.  Each comparator sees its own ramp through its
* threshold, one step a strobe, and the threshold is the input at the
* last rise of its output, less half a step.  Steps of 5 mV suffice,
* because a threshold moves a code only when it is about 100 mV off.

* ---------------------------------------------------------- timing
.param vth_nom   = 0.2
.param span      = 0.05
.param step      = 5m
.param period    = 250n
.param tramp_vdd = 1u
.param tfirst    = 1.6u
.param tstart    = 2.1u
.param tstop     = {tstart + (2*span/step + 1)*period}
.param rate      = {step/period}
.param vid_pos   = {vth_nom - span}
.param vid_neg   = {-vth_nom - span}

.csparam tstart = {tstart}
.csparam tstop  = {tstop}
.csparam step   = {step}
.csparam supply = {vdd}

* ---------------------------------------------------------- supply and references
VDDA  vdda       0 PWL(0 0 {tramp_vdd} {vdd})
VREFP refp_board 0 PWL(0 0 {tramp_vdd} 1.3)
RREFP refp_board vrefp 10
CREFP vrefp      0 1n
VREFN refn_board 0 PWL(0 0 {tramp_vdd} 0.5)
RREFN refn_board vrefn 10
CREFN vrefn      0 1n
IBIAS 0          ibias PWL(0 0 {tramp_vdd} 10u)

XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda 0 bias

* OTA bias inputs loaded as in the converter
XMLOAD1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOAD2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------- strobe
VLATCH latch_source 0 PULSE(0 {vdd} {tfirst - 0.2n} 0.4n 0.4n 120n {period})
RLATCH latch_source latch 150

* ---------------------------------------------------------- inputs
* a differential ramp about 0.9 V through 1 kohm, each side starting
* span below its threshold
VINPP inpp_source 0 PWL(0 0 {tramp_vdd} {0.9 + vid_pos/2} {tstart} {0.9 + vid_pos/2} {tstop} {0.9 + (vid_pos + rate*(tstop - tstart))/2})
VINNP innp_source 0 PWL(0 0 {tramp_vdd} {0.9 - vid_pos/2} {tstart} {0.9 - vid_pos/2} {tstop} {0.9 - (vid_pos + rate*(tstop - tstart))/2})
VINPN inpn_source 0 PWL(0 0 {tramp_vdd} {0.9 + vid_neg/2} {tstart} {0.9 + vid_neg/2} {tstop} {0.9 + (vid_neg + rate*(tstop - tstart))/2})
VINNN innn_source 0 PWL(0 0 {tramp_vdd} {0.9 - vid_neg/2} {tstart} {0.9 - vid_neg/2} {tstop} {0.9 - (vid_neg + rate*(tstop - tstart))/2})
RINPP inpp_source inpp 1k
RINNP innp_source innp 1k
RINPN inpn_source inpn 1k
RINNN innn_source innn 1k

* Y1 carries Cs and the S/H output stage, about 1 pF a side
CINPP inpp 0 1p
CINNP innp 0 1p
CINPN inpn 0 1p
CINNN innn 0 1p

* ---------------------------------------------------------- comparators
XCMPP inpp innp vthp vthn latch dp dpb ib3 vdda 0 comparator
XCMPN inpn innn vthn vthp latch dn dnb ib4 vdda 0 comparator
CDP  dp  0 20f
CDPB dpb 0 20f
CDN  dn  0 20f
CDNB dnb 0 20f
XWDP    dp    0 wire
XWDN    dn    0 wire
XWLATCH latch 0 wire
XWTHP   vthp  0 wire
XWTHN   vthn  0 wire

.control
option num_threads=1
save v(dp) v(dn) v(inpp) v(innp) v(inpn) v(innn)

* The configuration's reltol of 1e-4 stays: at 1e-3 the latch resolved
* small inputs on numerical error.
tran 10n $&tstop

let half   = supply/2
let tlow   = tstart - 10n
let tcheck = tstart + 20n
let tlast  = tstop - 10n
let failed = 0
foreach name dp_first dn_first dp_last dn_last flip_pos flip_neg raw_pos raw_neg
  let $name = 1e99
end
meas tran dp_first find v(dp) at=$&tcheck
meas tran dn_first find v(dn) at=$&tcheck
meas tran dp_last  find v(dp) at=$&tlast
meas tran dn_last  find v(dn) at=$&tlast
let ramp_ok = (dp_first lt half) & (dn_first lt half) & (dp_last gt half) & (dn_last gt half)
if ramp_ok
  meas tran flip_pos when v(dp)=$&half rise=last from=$&tlow to=$&tstop
  meas tran flip_neg when v(dn)=$&half rise=last from=$&tlow to=$&tstop
  let vid_p = v(inpp) - v(innp)
  let vid_n = v(inpn) - v(innn)
  meas tran raw_pos find vid_p at=flip_pos
  meas tran raw_neg find vid_n at=flip_neg
else
  echo "threshold: an output did not start low and end high"
  let failed = 1
end
if (raw_pos > 1e90) | (raw_neg > 1e90)
  let failed = 1
end
if failed = 1
  echo "threshold: a threshold could not be read"
  quit 1
end
let threshold_high = raw_pos - step/2
let threshold_low = raw_neg - step/2
echo "threshold_high = $&threshold_high"
echo "threshold_low = $&threshold_low"
echo "threshold: done"
.endc
