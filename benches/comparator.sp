OLAN-doubler comparator thresholds and rail decisions with the bias block
* ------------------------------------------------------------------
* comparator.sp  threshold ramp and rail inputs of both comparators
* ------------------------------------------------------------------
.option num_threads=1

* ------------------------------------------------------------ timing
.param vth_nom       = 0.2
.param span          = 0.06
.param step          = 2m
.param period        = 250n
.param tramp_vdd     = 1u
.param tfirst        = 1.6u
.param tstart        = 2.1u
.param tstop         = {tstart + (2*span/step + 12)*period}
.param rate          = {step/period}
.param vid_start_pos = {vth_nom - span}
.param vid_start_neg = {-vth_nom - span}
.param vid_ramp      = {rate*(tstop - tstart)}

.param slots         = 12
.param lead          = 120n
.param slew          = 20n
.param trail         = {tstop - lead}
.param tend_rail     = {tstop + (slots + 0.5)*period}
.param rail_low      = 0.02
.param rail_high     = {vdd - 0.07}

.csparam tstart    = {tstart}
.csparam tstop     = {tstop}
.csparam tend_rail = {tend_rail}
.csparam period    = {period}
.csparam step      = {step}
.csparam beyond    = {floor(10m/step + 0.5)}
.csparam vth_nom   = {vth_nom}
.csparam supply    = {vdd}

* ------------------------------------------------------------ supply and references
* Every pin rises with VDDA to keep the p+ junctions reverse biased.
VDDA    vdda       0          PWL(0 0 {tramp_vdd} {vdd})
VMCMP   vdda       vdda_cmp   0
VMBIAS  vdda       vdda_bias  0

VREFP   refp_board 0          PWL(0 0 {tramp_vdd} 1.3)
RREFP   refp_board vrefp      10
CREFP   vrefp      0          1n
VREFN   refn_board 0          PWL(0 0 {tramp_vdd} 0.5)
RREFN   refn_board vrefn      10
CREFN   vrefn      0          1n

IBIAS   0          ibias      PWL(0 0 {tramp_vdd} 10u)

* ------------------------------------------------------------ bias block
XBIAS   ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda_bias 0 bias

* OTA bias inputs
VMIB1   vdda       ib1_source 0
XMLOAD1 ib1 ib1 ib1_source vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMIB2   vdda       ib2_source 0
XMLOAD2 ib2 ib2 ib2_source vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator bias inputs
VMIB3   ib3        ib3_cmp    0
VMIB4   ib4        ib4_cmp    0

* ------------------------------------------------------------ strobe
VLATCH  latch_source 0        PULSE(0 {vdd} {tfirst - 0.2n} 0.4n 0.4n 120n {period})
RLATCH  latch_source latch    150

* ------------------------------------------------------------ inputs
* Each comparator has its own 1 kohm source about 0.9 V. The difference
* starts span below the nominal threshold and rises one step a strobe.
*
* After the ramp both comparators take the same rail-level sequence, one
* level a strobe, each set about 10 ns after LATCH falls: mid-scale, low
* three times, high three times, mid-scale, high, low, mid-scale, low.
* Low is (0.02 V, VDDA - 0.07 V) on (INP, INN) and high is its reverse.
VINPP   inpp_source 0 PWL(0 0 {tramp_vdd} {0.9 + vid_start_pos/2} {tstart} {0.9 + vid_start_pos/2} {tstop} {0.9 + (vid_start_pos + vid_ramp)/2}
+ {trail + 1*period} {0.9 + (vid_start_pos + vid_ramp)/2} {trail + 1*period + slew} 0.9
+ {trail + 2*period} 0.9 {trail + 2*period + slew} {rail_low}
+ {trail + 5*period} {rail_low} {trail + 5*period + slew} {rail_high}
+ {trail + 8*period} {rail_high} {trail + 8*period + slew} 0.9
+ {trail + 9*period} 0.9 {trail + 9*period + slew} {rail_high}
+ {trail + 10*period} {rail_high} {trail + 10*period + slew} {rail_low}
+ {trail + 11*period} {rail_low} {trail + 11*period + slew} 0.9
+ {trail + 12*period} 0.9 {trail + 12*period + slew} {rail_low})
VINNP   innp_source 0 PWL(0 0 {tramp_vdd} {0.9 - vid_start_pos/2} {tstart} {0.9 - vid_start_pos/2} {tstop} {0.9 - (vid_start_pos + vid_ramp)/2}
+ {trail + 1*period} {0.9 - (vid_start_pos + vid_ramp)/2} {trail + 1*period + slew} 0.9
+ {trail + 2*period} 0.9 {trail + 2*period + slew} {rail_high}
+ {trail + 5*period} {rail_high} {trail + 5*period + slew} {rail_low}
+ {trail + 8*period} {rail_low} {trail + 8*period + slew} 0.9
+ {trail + 9*period} 0.9 {trail + 9*period + slew} {rail_low}
+ {trail + 10*period} {rail_low} {trail + 10*period + slew} {rail_high}
+ {trail + 11*period} {rail_high} {trail + 11*period + slew} 0.9
+ {trail + 12*period} 0.9 {trail + 12*period + slew} {rail_high})
VINPN   inpn_source 0 PWL(0 0 {tramp_vdd} {0.9 + vid_start_neg/2} {tstart} {0.9 + vid_start_neg/2} {tstop} {0.9 + (vid_start_neg + vid_ramp)/2}
+ {trail + 1*period} {0.9 + (vid_start_neg + vid_ramp)/2} {trail + 1*period + slew} 0.9
+ {trail + 2*period} 0.9 {trail + 2*period + slew} {rail_low}
+ {trail + 5*period} {rail_low} {trail + 5*period + slew} {rail_high}
+ {trail + 8*period} {rail_high} {trail + 8*period + slew} 0.9
+ {trail + 9*period} 0.9 {trail + 9*period + slew} {rail_high}
+ {trail + 10*period} {rail_high} {trail + 10*period + slew} {rail_low}
+ {trail + 11*period} {rail_low} {trail + 11*period + slew} 0.9
+ {trail + 12*period} 0.9 {trail + 12*period + slew} {rail_low})
VINNN   innn_source 0 PWL(0 0 {tramp_vdd} {0.9 - vid_start_neg/2} {tstart} {0.9 - vid_start_neg/2} {tstop} {0.9 - (vid_start_neg + vid_ramp)/2}
+ {trail + 1*period} {0.9 - (vid_start_neg + vid_ramp)/2} {trail + 1*period + slew} 0.9
+ {trail + 2*period} 0.9 {trail + 2*period + slew} {rail_high}
+ {trail + 5*period} {rail_high} {trail + 5*period + slew} {rail_low}
+ {trail + 8*period} {rail_low} {trail + 8*period + slew} 0.9
+ {trail + 9*period} 0.9 {trail + 9*period + slew} {rail_low}
+ {trail + 10*period} {rail_low} {trail + 10*period + slew} {rail_high}
+ {trail + 11*period} {rail_high} {trail + 11*period + slew} 0.9
+ {trail + 12*period} 0.9 {trail + 12*period + slew} {rail_high})
RINPP   inpp_source inpp 1k
RINNP   innp_source innp 1k
RINPN   inpn_source inpn 1k
RINNN   innn_source innn 1k

* Y1 carries Cs and the S/H output stage, 1 pF a side. Kept stiff, it lets
* a triode input device load one preamplifier output at rail-level inputs.
CINPP   inpp  0 1p
CINNP   innp  0 1p
CINPN   inpn  0 1p
CINNN   innn  0 1p

* ------------------------------------------------------------ comparators
XCMPP   inpp innp vthp vthn latch dp dpb ib3_cmp vdda_cmp 0 comparator
XCMPN   inpn innn vthn vthp latch dn dnb ib4_cmp vdda_cmp 0 comparator

* ------------------------------------------------------------ loads
CDP     dp    0 20f
CDPB    dpb   0 20f
CDN     dn    0 20f
CDNB    dnb   0 20f
XWDP    dp    0 wire
XWDPB   dpb   0 wire
XWDN    dn    0 wire
XWDNB   dnb   0 wire
XWLATCH latch 0 wire
XWINPP  inpp  0 wire
XWINNP  innp  0 wire
XWINPN  inpn  0 wire
XWINNN  innn  0 wire
XWTHP   vthp  0 wire
XWTHN   vthn  0 wire
XWCMI   vcmi  0 wire
XWCMO   vcmo  0 wire
XWIB3   ib3   0 wire
XWIB4   ib4   0 wire

.control
save v(latch) v(dp) v(dn) v(inpp) v(innp) v(inpn) v(innn) v(xcmpp.sets) v(xcmpn.sets)
+ v(vcmi) v(vcmo) v(vthp) v(vthn) v(vrefp) v(vrefn)
+ i(vmcmp) i(vmbias) i(vmib1) i(vmib2) i(vmib3) i(vmib4) i(vrefp) i(vrefn)

* A failed measure keeps its old value, so each one starts from a value
* that no measure can return and is tested before any figure is printed.
set measures = ( dp_first dn_first dp_last dn_last flip_pos flip_neg raw_pos raw_neg )
set measures = ( $measures strongarm_pos strongarm_neg srlatch_pos srlatch_neg )
set measures = ( $measures cmp_current bias_current ib1_avg ib2_avg ib3_avg ib4_avg )
set measures = ( $measures refp_power refn_power vcmi_avg vcmo_avg vthp_avg vthn_avg )
foreach name $measures
  let $name = 1e99
end

* The step is left to the simulator between strobes. Keep reltol at the
* configuration's 1e-4, because at 1e-3 the latch resolved small inputs
* on numerical error and both thresholds moved by about 40 mV.
tran 10n $&tend_rail

* ------------------------------------------------------------ thresholds
let half   = supply/2
let tlow   = tstart - 10n
let tcheck = tstart + 20n
let tlast  = tstop - 10n
meas tran dp_first find v(dp) at=$&tcheck
meas tran dn_first find v(dn) at=$&tcheck
meas tran dp_last  find v(dp) at=$&tlast
meas tran dn_last  find v(dn) at=$&tlast

* Edge measures run only once both outputs are known to rise inside the
* ramp, because a failed edge measure can crash ngspice here.
let ramp_ok = (dp_first lt half) & (dn_first lt half) & (dp_last gt half) & (dn_last gt half)
if ramp_ok

* Take the last rise within the ramp as the flip, because a decision
* close to the threshold can pulse the output high before it settles low.
  meas tran flip_pos when v(dp)=$&half rise=last from=$&tlow to=$&tstop
  meas tran flip_neg when v(dn)=$&half rise=last from=$&tlow to=$&tstop
  let vid_pos = v(inpp) - v(innp)
  let vid_neg = v(inpn) - v(innn)
  meas tran raw_pos find vid_pos at=flip_pos
  meas tran raw_neg find vid_neg at=flip_neg

* LATCH to the buffered StrongARM output is taken where the input is
* 10 mV beyond the threshold, some strobes past the flip. The SR latch
* delay is taken at the flip, the only strobe where the output moves.
  let late_pos  = flip_pos + beyond*period - 30n
  let late_neg  = flip_neg + beyond*period - 30n
  let early_pos = flip_pos - 30n
  let early_neg = flip_neg - 30n
  meas tran strongarm_pos trig v(latch) val=$&half rise=1 td=$&late_pos targ v(xcmpp.sets) val=$&half fall=1 td=$&late_pos
  meas tran strongarm_neg trig v(latch) val=$&half rise=1 td=$&late_neg targ v(xcmpn.sets) val=$&half fall=1 td=$&late_neg
  meas tran srlatch_pos trig v(xcmpp.sets) val=$&half fall=1 td=$&early_pos targ v(dp) val=$&half rise=1 td=$&early_pos
  meas tran srlatch_neg trig v(xcmpn.sets) val=$&half fall=1 td=$&early_neg targ v(dn) val=$&half rise=1 td=$&early_neg
else
  echo "an output did not start low and end high, so a threshold lies outside the ramp"
end

* ------------------------------------------------------------ rail inputs
* Decisions are read 60 ns into each strobe, against the sequence above.
compose dp_expected values 0 0 0 0 1 1 1 0 1 0 0 0
compose dn_expected values 1 0 0 0 1 1 1 1 1 0 1 0
let rail_errors   = 0
let rail_measured = 1
let slot = 0
while slot lt length(dp_expected)
  let tsample = tstop + (slot + 1)*period + 60n
  let dp_rail = 1e99
  let dn_rail = 1e99
  meas tran dp_rail find v(dp) at=$&tsample
  meas tran dn_rail find v(dn) at=$&tsample
  if (dp_rail ge 1e90) | (dn_rail ge 1e90)
    let rail_measured = 0
  end
  let rail_errors = rail_errors + ((dp_rail gt half) ne dp_expected[slot]) + ((dn_rail gt half) ne dn_expected[slot])
  let slot = slot + 1
end

* ------------------------------------------------------------ power and bias
let tend = tstop - period
let refp_flow = -v(vrefp)*i(vrefp)
let refn_flow = -v(vrefn)*i(vrefn)
meas tran cmp_current  avg i(vmcmp)  from=$&tstart to=$&tend
meas tran bias_current avg i(vmbias) from=$&tstart to=$&tend
meas tran ib1_avg      avg i(vmib1)  from=$&tstart to=$&tend
meas tran ib2_avg      avg i(vmib2)  from=$&tstart to=$&tend
meas tran ib3_avg      avg i(vmib3)  from=$&tstart to=$&tend
meas tran ib4_avg      avg i(vmib4)  from=$&tstart to=$&tend
meas tran refp_power   avg refp_flow from=$&tstart to=$&tend
meas tran refn_power   avg refn_flow from=$&tstart to=$&tend
meas tran vcmi_avg     avg v(vcmi)   from=$&tstart to=$&tend
meas tran vcmo_avg     avg v(vcmo)   from=$&tstart to=$&tend
meas tran vthp_avg     avg v(vthp)   from=$&tstart to=$&tend
meas tran vthn_avg     avg v(vthn)   from=$&tstart to=$&tend

* ------------------------------------------------------------ checks
let measured = 1
foreach name $measures
  if $name ge 1e90
    echo "measure $name found nothing"
    let measured = 0
  end
end
if rail_measured eq 0
  echo "a decision at the rail inputs was not measured"
  let measured = 0
end

* ------------------------------------------------------------ figures
* The comparator power includes the 10 uA that each draws from the bias
* block, which is taken out of the bias block figure.
if measured & ramp_ok
  let threshold_pos_mv   = 1e3*(raw_pos - step/2)
  let threshold_neg_mv   = 1e3*(raw_neg - step/2)
  let error_pos          = abs(threshold_pos_mv - 1e3*vth_nom)
  let error_neg          = abs(threshold_neg_mv + 1e3*vth_nom)
  let threshold_error_mv = (error_pos + error_neg + abs(error_pos - error_neg))/2
  let delay_pos          = strongarm_pos + srlatch_pos
  let delay_neg          = strongarm_neg + srlatch_neg
  let decision_ns        = 1e9*(delay_pos + delay_neg + abs(delay_pos - delay_neg))/2
  let power_mw           = 1e3*supply*(cmp_current + ib3_avg + ib4_avg)
  let bias_power_mw      = 1e3*supply*(bias_current - ib3_avg - ib4_avg) + 1e3*(refp_power + refn_power)
  let ib1_ua             = 1e6*ib1_avg
  let ib2_ua             = 1e6*ib2_avg
  let ib3_ua             = 1e6*ib3_avg
  let ib4_ua             = 1e6*ib4_avg
  let vcmi_v             = vcmi_avg
  let vcmo_v             = vcmo_avg
  let vthp_v             = vthp_avg
  let vthn_v             = vthn_avg
  print threshold_error_mv threshold_pos_mv threshold_neg_mv decision_ns power_mw bias_power_mw
  print ib1_ua ib2_ua ib3_ua ib4_ua vcmi_v vcmo_v vthp_v vthn_v
  print rail_errors
end
.endc
.end
