* ------------------------------------------------------------------
* converter.inc  converter bench shared by both decks
* ------------------------------------------------------------------
.include $ROOT/cells/sha.spice
.include $ROOT/cells/mx2.spice
.include $ROOT/cells/olan_doubler.spice

.param vin    = 0.013281
.param tramp  = 0.5u
.param tclock = 0.6u
.param treset = 1.04u
.param tstop  = 6.95u

* controller output delay after a clock edge; the phase generator's
* enable latches make the codes independent of it.  d_cosim stops with
* a time reversal in the Icarus bridge at zero delay, so 0.1 ns is the
* shortest that is run.
.param ctl_delay = 2n
.param sel_step  = 1
.param sel_to    = 1

* input common mode, and the lead of VREFP, VREFN, VINP and VINN over
* VDDA during the supply ramp
.param vcm_in    = 0.9
.param lead      = 0

* 1 runs the configuration's reltol with a 2 ns largest step
.param accurate  = 0

* ---------------------------------------------------------- supply ramp
* Every pin follows VDDA up, or leads it by lead, the datasheet's limit
* being 0.3 V, so no p+ junction of a switch is forward biased.
Vdda  vdda 0 pwl(0 0 {tramp} {vdd})
Vssa  vssa 0 0

* A pin that leads reaches its level when VDDA is lead below it; one
* that does not lead reaches it with VDDA.
.func tpin(level) {lead > 0 ? tramp * max(level - lead, 0.01 * vdd) / vdd : tramp}

* ---------------------------------------------------------- references
* 10 ohm and 1 nF of board decoupling; Vmrp/Vmrn read the pin current
Vrefp refp_src 0 pwl(0 {min(lead, 1.3)} {tpin(1.3)} 1.3 {2 * tramp} 1.3)
Rrefp refp_src refp_board 10
Crefp refp_board 0 1n
Vmrp  refp_board vrefp 0
Vrefn refn_src 0 pwl(0 {min(lead, 0.5)} {tpin(0.5)} 0.5 {2 * tramp} 0.5)
Rrefn refn_src refn_board 10
Crefn refn_board 0 1n
Vmrn  refn_board vrefn 0

* ---------------------------------------------------------- input
* differential DC about vcm_in through a 100 ohm source
.param vinp_dc = {vcm_in + vin/2}
.param vinn_dc = {vcm_in - vin/2}
Vinp  inp_src 0 pwl(0 {min(lead, vinp_dc)} {tpin(vinp_dc)} {vinp_dc}
+                   {2 * tramp} {vinp_dc})
Rinp  inp_src inp_board 100
Vminp inp_board vinp 0
Vinn  inn_src 0 pwl(0 {min(lead, vinn_dc)} {tpin(vinn_dc)} {vinn_dc}
+                   {2 * tramp} {vinn_dc})
Rinn  inn_src vinn 100

* ---------------------------------------------------------- bias and clock
Iibias 0 ibias pwl(0 0 {tramp} 10u)

* CLK comes from the cell that the controller's constraints name as the
* driver of its clock. The supply of the controller's cells follows VDDA
* but stays out of the analog power.
Vclkcell vclkcell 0 pwl(0 0 {tramp} {vdd})
Vclk     clk_src 0 pulse(0 {vdd} {tclock} 1n 1n 124n 250n)
Xclkcell clk_src 0 0 vclkcell vclkcell clk sky130_fd_sc_hd__clkbuf_4

Vrstn rstn 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
* SEL steps from 00 to sel_to at sel_step; by default after the run
Vsel0 sel0 0 pwl(0 0 {sel_step} 0 {sel_step + 1n} {vdd*(sel_to - 2*floor(sel_to/2))})
Vsel1 sel1 0 pwl(0 0 {sel_step} 0 {sel_step + 1n} {vdd*floor(sel_to/2)})

* test-bus pads with protection and probe
Ctbp tbp 0 10p
Ctbn tbn 0 10p

* ---------------------------------------------------------- converter
XDUT vinp vinn vrefp vrefn ibias clk
+ enacq enp2 enp4 enlat enp13 enp1 encross sela0 sela1 dp dn tbp tbn vdda vssa olan_doubler

* ---------------------------------------------------------- controller
* each deck reads CLK for the controller with the to_logic bridge
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=100p fall_delay=100p

actl [d_clk d_rstn d_dp d_dn d_sel1 d_sel0]
+ [d_enacq d_enp2 d_enp4 d_enlat d_enp13 d_enp1 d_encross d_sela1 d_sela0
+  d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid] controller
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* The enables leave through the cell that the routed controller places
* on them. En_p13, tied high there by a conb_1, takes the same delay cell
* here, so that it follows the controller's logic.
.subckt enable_cells ACQ P2 P4 LAT P13 P1 CROSS
+ ENACQ ENP2 ENP4 ENLAT ENP13 ENP1 ENCROSS VDDC
Xacq   ACQ   0 0 VDDC VDDC ENACQ   sky130_fd_sc_hd__clkdlybuf4s15_1
Xp2    P2    0 0 VDDC VDDC ENP2    sky130_fd_sc_hd__clkdlybuf4s15_1
Xp4    P4    0 0 VDDC VDDC ENP4    sky130_fd_sc_hd__clkdlybuf4s15_1
Xlat   LAT   0 0 VDDC VDDC ENLAT   sky130_fd_sc_hd__clkdlybuf4s15_1
Xp13   P13   0 0 VDDC VDDC ENP13   sky130_fd_sc_hd__clkdlybuf4s15_1
Xp1    P1    0 0 VDDC VDDC ENP1    sky130_fd_sc_hd__clkdlybuf4s15_1
Xcross CROSS 0 0 VDDC VDDC ENCROSS sky130_fd_sc_hd__clkdlybuf4s15_1
.ends enable_cells
Xcells ea ep2 ep4 el ep13 ep1 ex
+ enacq enp2 enp4 enlat enp13 enp1 encross vclkcell enable_cells
Res1   es1  sela1 1k
Res0   es0  sela0 1k

acode [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid] to_pin


* the ideal code, floor((vin + 0.8 V) / 1.5625 mV + 1/4), clamped to the
* range; the quarter LSB is the offset of the code mapping
Vvin vin_value 0 {vin}

.csparam tstop       = {tstop}
.csparam cosim_delay = {cosim_delay}
.csparam accurate    = {accurate}
.csparam reference   = {reference}
.csparam treset      = {treset}
.csparam half        = {vdd / 2}

.save v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(vin_value) v(vdda) v(vrefp) v(vrefn) v(ibias) v(xdut.y2p) v(xdut.y2n)
+ i(Vdda) i(Vmrp) i(Vmrn) i(Vminp) i(Iibias)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.shin) v(xdut.csin) v(xdut.shloopx)

.control
option num_threads=1

* The configuration's reltol of 1e-4 is relaxed to 5e-3 and the step is
* left to the simulator, because a code needs far less. At mid-scale this
* moved the held input by at most 0.12 mV and the first residue by 0.20 mV
* (0.1 mV at the input) against accurate = 1, at tt and ss_cold. A
* d_cosim delay under 1 ns keeps the fine settings: d_cosim cannot
* rewind, and the larger rejected steps fell back behind its last event
* at 0.1 ns and stopped the run.
if cosim_delay lt 1e-9 or accurate gt 0
  tran 0.2n $&tstop 0 2n
else
  option reltol=5e-3
  option klu
  tran 10n $&tstop
end

* A failed measure keeps its old value, so each one starts from a value
* that no measure can return and is tested before any figure is printed.
set measures = ( tvalid power_avg irefp_peak ivinp_peak )
set measures = ( $measures y2p_high_a y2n_high_a y2p_high_b y2n_high_b )
set measures = ( $measures y2p_low_a y2n_low_a y2p_low_b y2n_low_b )
foreach name $measures
  let $name = 1e99
end

* ---------------------------------------------------------- code
* CODE and VALID change on the same edge, so the bits are read 20 ns
* after VALID rises.
meas tran tvalid when v(valid)=0.8 rise=1
if tvalid ge 1e90
  echo "converter: VALID did not rise, so no code is judged"
  quit 1
end
let tread = tvalid + 20n
let code = 0
let weight = 512
foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
  let level = 1e99
  meas tran level find v($bit) at=$&tread
  if level ge 1e90
    echo "converter: bit $bit was not read"
    quit 1
  end
  let code = code + weight * (level gt 0.8)
  let weight = weight / 2
end
let vin_now = v(vin_value)[0]
let ideal = floor((vin_now + 0.8) / 1.5625e-3 + 0.25)
if ideal < 0
  let ideal = 0
end
if ideal > 1023
  let ideal = 1023
end
let code_error_lsb = abs(code - ideal)

* ---------------------------------------------------------- held input and first residue
* The first residue is taken crossed by the S/H at the end of the first
* P4 (SH_LOOPX falls). The input is held from the last SH_IN fall before
* it, the sampling instant, and taken by Cs at the end of the first P1
* (the next CS_IN fall).
let tsample = 1e99
let theld = 1e99
let tresidue = 1e99
meas tran tresidue when v(xdut.shloopx)=$&half fall=1 from=$&treset
meas tran tsample when v(xdut.shin)=$&half fall=last from=$&treset to=$&tresidue
meas tran theld when v(xdut.csin)=$&half fall=1 from=$&tsample
if theld ge 1e90
  echo "converter: the sampling instant or the first residue was not found"
  quit 1
end
let y1_at = v(xdut.y1p) - v(xdut.y1n)
let y2_at = v(xdut.y2p) - v(xdut.y2n)
let held = 1e99
let residue = 1e99
meas tran held find y1_at at=$&theld
meas tran residue find y2_at at=$&tresidue
let held_mv = held * 1e3
let residue1_mv = residue * 1e3

* ---------------------------------------------------------- against the undisturbed copy
* Y1 of both copies where Cs takes it in P1 of each of the first nine
* cycles, the difference referred to the input by 2^k
if reference gt 0
  let y1_shift = abs(y1_at - (v(xref.y1p) - v(xref.y1n)))
  let y2_shift = abs(y2_at - (v(xref.y2p) - v(xref.y2n)))
  let shift = 1e99
  meas tran shift find y1_shift at=$&theld
  let held_shift_mv = shift * 1e3
  let input_shift_mv = held_shift_mv
  let shift = 1e99
  meas tran shift find y2_shift at=$&tresidue
  let residue_shift_mv = shift * 1e3
  let cycle = 1
  while cycle le 8
    let tcycle = 1e99
    let fall = 2 * cycle + 1
    meas tran tcycle when v(xdut.csin)=$&half fall=$&fall from=$&tsample
    let shift = 1e99
    meas tran shift find y1_shift at=$&tcycle
    if shift ge 1e90
      echo "converter: Y1 of cycle $&cycle was not read"
      quit 1
    end
    let referred = shift * 1e3 / 2^cycle
    if referred gt input_shift_mv
      let input_shift_mv = referred
    end
    let cycle = cycle + 1
  end
  if residue_shift_mv ge 1e90 or held_shift_mv ge 1e90
    echo "converter: the undisturbed copy was not read"
    quit 1
  end
end

* ---------------------------------------------------------- power
* from the first doubling clock to VALID, one conversion's worth
let p_vdda  = -v(vdda) * i(Vdda)
let p_refp  = v(vrefp) * i(Vmrp)
let p_refn  = v(vrefn) * i(Vmrn)
let p_total = p_vdda + p_refp + p_refn
let tfrom = tvalid - 5u
meas tran power_avg avg p_total from=$&tfrom to=$&tvalid

* ---------------------------------------------------------- ramp currents
* the end of the supply ramp in the netlist, plus 100 ns
let tend = 0.6u
let irefp_size = abs(i(Vmrp))
let ivinp_size = abs(i(Vminp))
meas tran irefp_peak max irefp_size from=0 to=$&tend
meas tran ivinp_peak max ivinp_size from=0 to=$&tend

* ---------------------------------------------------------- idle residue
* OTA2 is held in reset outside the doublings. Window a runs from the
* first clock after reset release to the sampling instant, window b from
* the end of the tenth decision's P1 to VALID.
let idle_a0 = 1.1u
let idle_a1 = 1.85u
let idle_b0 = 6.48u
meas tran y2p_high_a max v(xdut.y2p) from=$&idle_a0 to=$&idle_a1
meas tran y2n_high_a max v(xdut.y2n) from=$&idle_a0 to=$&idle_a1
meas tran y2p_high_b max v(xdut.y2p) from=$&idle_b0 to=$&tvalid
meas tran y2n_high_b max v(xdut.y2n) from=$&idle_b0 to=$&tvalid
meas tran y2p_low_a min v(xdut.y2p) from=$&idle_a0 to=$&idle_a1
meas tran y2n_low_a min v(xdut.y2n) from=$&idle_a0 to=$&idle_a1
meas tran y2p_low_b min v(xdut.y2p) from=$&idle_b0 to=$&tvalid
meas tran y2n_low_b min v(xdut.y2n) from=$&idle_b0 to=$&tvalid

* ---------------------------------------------------------- checks
let measured = 1
foreach name $measures
  if $name ge 1e90
    echo "converter: measure $name found nothing"
    let measured = 0
  end
end
if measured eq 0
  quit 1
end

* ---------------------------------------------------------- figures
let power_mw = power_avg * 1e3
let vrefp_peak_ma = irefp_peak * 1e3
let vinp_peak_ma = ivinp_peak * 1e3
let y2_idle_max_v = max(max(y2p_high_a, y2n_high_a), max(y2p_high_b, y2n_high_b))
let y2_idle_min_v = min(min(y2p_low_a, y2n_low_a), min(y2p_low_b, y2n_low_b))
echo "vin_v = $&vin_now"
echo "code = $&code"
echo "ideal_code = $&ideal"
echo "code_error_lsb = $&code_error_lsb"
echo "held_mv = $&held_mv"
echo "residue1_mv = $&residue1_mv"
if reference gt 0
  echo "held_shift_mv = $&held_shift_mv"
  echo "residue_shift_mv = $&residue_shift_mv"
  echo "input_shift_mv = $&input_shift_mv"
end
echo "power_mw = $&power_mw"
echo "vrefp_peak_ma = $&vrefp_peak_ma"
echo "vinp_peak_ma = $&vinp_peak_ma"
echo "y2_idle_max_v = $&y2_idle_max_v"
echo "y2_idle_min_v = $&y2_idle_min_v"
.endc
