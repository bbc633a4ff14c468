OLAN-doubler multiply-by-two gain error and loop offsets on the 4 MHz phases
* ------------------------------------------------------------------
* mx2_gain.sp  doubling gain and offsets from paired inputs
* ------------------------------------------------------------------
* Each input takes four clocks: two of acquisition, P1/P2, P3/P4.  Pairs of
* inputs with the same d give the gain as the residue difference over
* the difference of the two samples that Cs took (P1 and P3), so neither
* the reference nor the S/H gain enters.  Each pair sits at the two
* edges of its d region, so the d = +1 and d = -1 residues reach within
* 10 mV of plus and minus Vref.  Decisions are forced, so each pair
* stays in its region; the comparators still load Y1.
.include $ROOT/cells/sha.spice
.include $ROOT/cells/mx2.spice

* reltol 2e-4 with a 5 ns step and KLU reads each region's gain error
* within 0.0007 % and the input offset within 0.002 mV of reltol 1e-5
* with 1 ns (ss_cold samples 1 and 2)
.option reltol=2e-4 vntol=1e-6 abstol=1e-12

* tclk = 500n doubles every phase, for the settling term
.param tclk   = 250n
.param tramp  = 0.5u
.param tinput = {4 * tclk}
.csparam tclk = {tclk}

* The clock starts after the supply ramp with the stage in acquisition,
* as under the controller's reset, so no summing node floats.  The
* first input waits for the ladder taps and both OTAs' output common
* mode, which settle with 0.24 to 0.26 us at ss_cold with mismatch and
* are within 15 uV as it is acquired and 2 uV at its P1.
.param tclock = 0.55u
.param tstart = {tclock + 9 * tclk}
.param tstop  = {tstart + 6 * tinput + tclk / 2}
.csparam tstart = {tstart}

* residue selected onto the test bus (1) or the bus tied low (0)
.param sel_residue = 1

* ---------------------------------------------------------- inputs
* Input k: differential level, forced decision (DP, DN), and its P4
* straight (0) or crossed (1).  The crossed d = 0 pair and the four
* straight inputs each hold residues symmetric about zero in the S/H.
.param v0 =  0.205  dp0 = 1  dn0 = 1  x0 = 0
.param v1 =  0.795  dp1 = 1  dn1 = 1  x1 = 0
.param v2 = -0.195  dp2 = 0  dn2 = 1  x2 = 1
.param v3 =  0.195  dp3 = 0  dn3 = 1  x3 = 1
.param v4 = -0.795  dp4 = 0  dn4 = 0  x4 = 0
.param v5 = -0.205  dp5 = 0  dn5 = 0  x5 = 0
.csparam v0 = {v0}
.csparam v1 = {v1}
.csparam v2 = {v2}
.csparam v3 = {v3}
.csparam v4 = {v4}
.csparam v5 = {v5}
.csparam x0 = {x0}
.csparam x1 = {x1}
.csparam x2 = {x2}
.csparam x3 = {x3}
.csparam x4 = {x4}
.csparam x5 = {x5}

* ---------------------------------------------------------- supplies
Vdda  vdda 0 pwl(0 0 {tramp} {vdd})
Vssa  vssa 0 0
Vrefp refp_src 0 pwl(0 0 {tramp} 1.3)
Rrefp refp_src vrefp 10
Crefp vrefp 0 1n
Vrefn refn_src 0 pwl(0 0 {tramp} 0.5)
Rrefn refn_src vrefn 10
Crefn vrefn 0 1n
Iibias 0 ibias pwl(0 0 {tramp} 10u)

* ---------------------------------------------------------- input sources
* each level held from the start of its first acquisition clock, about
* the input common mode vcm_in
.param vcm_in = 0.9
Vinp inp_src 0 pwl(0 0 {tramp} {vcm_in + v0/2}
+ {tstart + 1*tinput} {vcm_in + v0/2}  {tstart + 1*tinput + 0.1n} {vcm_in + v1/2}
+ {tstart + 2*tinput} {vcm_in + v1/2}  {tstart + 2*tinput + 0.1n} {vcm_in + v2/2}
+ {tstart + 3*tinput} {vcm_in + v2/2}  {tstart + 3*tinput + 0.1n} {vcm_in + v3/2}
+ {tstart + 4*tinput} {vcm_in + v3/2}  {tstart + 4*tinput + 0.1n} {vcm_in + v4/2}
+ {tstart + 5*tinput} {vcm_in + v4/2}  {tstart + 5*tinput + 0.1n} {vcm_in + v5/2})
Vinn inn_src 0 pwl(0 0 {tramp} {vcm_in - v0/2}
+ {tstart + 1*tinput} {vcm_in - v0/2}  {tstart + 1*tinput + 0.1n} {vcm_in - v1/2}
+ {tstart + 2*tinput} {vcm_in - v1/2}  {tstart + 2*tinput + 0.1n} {vcm_in - v2/2}
+ {tstart + 3*tinput} {vcm_in - v2/2}  {tstart + 3*tinput + 0.1n} {vcm_in - v3/2}
+ {tstart + 4*tinput} {vcm_in - v3/2}  {tstart + 4*tinput + 0.1n} {vcm_in - v4/2}
+ {tstart + 5*tinput} {vcm_in - v4/2}  {tstart + 5*tinput + 0.1n} {vcm_in - v5/2})
Rinp inp_src vinp 100
Rinn inn_src vinn 100

Vdp dp_src 0 pwl(0 0 {tramp} {vdd*dp0}
+ {tstart + 1*tinput} {vdd*dp0}  {tstart + 1*tinput + 0.2n} {vdd*dp1}
+ {tstart + 2*tinput} {vdd*dp1}  {tstart + 2*tinput + 0.2n} {vdd*dp2}
+ {tstart + 3*tinput} {vdd*dp2}  {tstart + 3*tinput + 0.2n} {vdd*dp3}
+ {tstart + 4*tinput} {vdd*dp3}  {tstart + 4*tinput + 0.2n} {vdd*dp4}
+ {tstart + 5*tinput} {vdd*dp4}  {tstart + 5*tinput + 0.2n} {vdd*dp5})
Vdn dn_src 0 pwl(0 0 {tramp} {vdd*dn0}
+ {tstart + 1*tinput} {vdd*dn0}  {tstart + 1*tinput + 0.2n} {vdd*dn1}
+ {tstart + 2*tinput} {vdd*dn1}  {tstart + 2*tinput + 0.2n} {vdd*dn2}
+ {tstart + 3*tinput} {vdd*dn2}  {tstart + 3*tinput + 0.2n} {vdd*dn3}
+ {tstart + 4*tinput} {vdd*dn3}  {tstart + 4*tinput + 0.2n} {vdd*dn4}
+ {tstart + 5*tinput} {vdd*dn4}  {tstart + 5*tinput + 0.2n} {vdd*dn5})
Rdp dp_src dp 1k
Rdn dn_src dn 1k

* ---------------------------------------------------------- phases
* one clock from 50 ohm; the sequence repeats every four clocks.  As in
* the converter, Cs follows the held input in the second acquisition
* clock, so P1 meets no step that the converter never makes.
Vclk clk_src 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50

* phi2 enables, launched 2 ns after the rising edge of their clock.
* ENACQ is held from the ramp up to the first input's P1 and then
* repeats every input.  A level and a pulse train stacked in series
* made ngspice take about 20 Newton iterations a time point.
Venacq  eacq_src 0 pwl(0 0 {tramp} {vdd}
+ {tstart + 2*tclk + 2n} {vdd}  {tstart + 2*tclk + 2.2n} 0
+ {tstart + tinput + 2n} 0      {tstart + tinput + 2.2n} {vdd}
+ {tstart + tinput + 2*tclk + 2n} {vdd}) r={tstart + 2*tclk + 2n}
Venp2   ep2_src  0 pulse(0 {vdd} {tstart + 2*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Venp4   ep4_src  0 pulse(0 {vdd} {tstart + 3*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Renacq  eacq_src enacq 1k
Renp2   ep2_src  enp2  1k
Renp4   ep4_src  enp4  1k

* ENCROSS, set with each input's P4 enable
Vencross ex_src 0 pwl(0 0
+ {tstart + 0*tinput + 3*tclk + 2n} 0          {tstart + 0*tinput + 3*tclk + 2.2n} {vdd*x0}
+ {tstart + 1*tinput + 3*tclk + 2n} {vdd*x0}   {tstart + 1*tinput + 3*tclk + 2.2n} {vdd*x1}
+ {tstart + 2*tinput + 3*tclk + 2n} {vdd*x1}   {tstart + 2*tinput + 3*tclk + 2.2n} {vdd*x2}
+ {tstart + 3*tinput + 3*tclk + 2n} {vdd*x2}   {tstart + 3*tinput + 3*tclk + 2.2n} {vdd*x3}
+ {tstart + 4*tinput + 3*tclk + 2n} {vdd*x3}   {tstart + 4*tinput + 3*tclk + 2.2n} {vdd*x4}
+ {tstart + 5*tinput + 3*tclk + 2n} {vdd*x4}   {tstart + 5*tinput + 3*tclk + 2.2n} {vdd*x5})
Rencross ex_src encross 1k

* phi1 enables, launched 2 ns after the falling edge before their clock;
* CF_X stays open in P3 only
Venp13 ep13_src 0 pwl(0 0 {tramp} {vdd})
Venp1  ep1_src  0 pwl(0 0 {tramp} {vdd}
+ {tstart + 2.5*tclk + 2n} {vdd}  {tstart + 2.5*tclk + 2.2n} 0
+ {tstart + 3.5*tclk + 2n} 0      {tstart + 3.5*tclk + 2.2n} {vdd}
+ {tstart + 2.5*tclk + tinput + 2n} {vdd}) r={tstart + 2.5*tclk + 2n}
Renp13 ep13_src enp13 1k
Renp1  ep1_src  enp1  1k

* test-bus select, static
Vsela0 sela0 0 pwl(0 0 {tramp} {vdd * sel_residue})
Vsela1 sela1 0 0

* ---------------------------------------------------------- circuit
XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda vssa bias

XSHA vinp vinn y2p y2n y1p y1n vcmi vcmo ib1
+ shrst shrstb shin shinb shloop shloopb shloopx shloopxb shfb shfbb vdda vssa sha

XMX2 y1p y1n y2p y2n vrefp vrefn vcmi vcmo ib2
+ mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb
+ csout csoutb cfx cfout cfoutb cfcm cfcmb vdda vssa mx2

XPG clk enacq enp2 enp4 enp2 enp13 enp1 encross dp dn
+ shrst shrstb shin shinb shloop shloopb shloopx shloopxb shfb shfbb
+ mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb
+ csout csoutb cfx cfout cfoutb cfcm cfcmb latch vdda vssa phasegen

* comparators and test bus as the loads of Y1 and Y2
XCMPP y1p y1n vthp vthn latch cpo cpob ib3 vdda vssa comparator
XCMPN y1p y1n vthn vthp latch cno cnob ib4 vdda vssa comparator
XTB sela0 sela1 y2p y2n y1p y1n vcmo vcmi tbp tbn vdda vssa testbus

* pad, protection and probe on each test-bus pin
Ctbp tbp 0 10p
Ctbn tbn 0 10p

* wire loads on the nets between blocks
XW1 y1p vssa wire
XW2 y1n vssa wire
XW3 y2p vssa wire
XW4 y2n vssa wire
XW5 vcmi vssa wire
XW6 vcmo vssa wire

.tran 0.2n {tstop} 0 5n
.save v(y1p) v(y1n) v(y2p) v(y2n)

.control
option num_threads=1
option klu
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)

* ---------------------------------------------------------- samples
* Input k starts at tstart + k tinput.  Cs samples Y1 at the end of the
* phi1 of its clocks 2 and 3, and Y2 is read at the end of clock 3.  The
* S/H holds the residue it took in P4 during the phi1 that follows.  The
* input is taken from its source, since the source carries no current at
* the sampling instant and a read of the pins scattered by 0.2 mV from
* run to run at this tolerance.
let tinput = 4 * tclk
let level = vector(6)
let level[0] = v0
let level[1] = v1
let level[2] = v2
let level[3] = v3
let level[4] = v4
let level[5] = v5
let crossed = vector(6)
let crossed[0] = x0
let crossed[1] = x1
let crossed[2] = x2
let crossed[3] = x3
let crossed[4] = x4
let crossed[5] = x5
let k = 0
let failed = 0
let g = vector(3)
let sum1 = vector(6)
let res2 = vector(6)
let sh_off = vector(6)
let loop_sum = 0
let loop_count = 0
let cross_sum = 0
let cross_count = 0
while k < 6
  let t0 = tstart + tinput * k
  let tp1 = t0 + 2.5 * tclk - 5n
  let tp3 = t0 + 3.5 * tclk - 5n
  let tp4 = t0 + 4 * tclk - 2n
  let th = t0 + 4.5 * tclk - 5n
  let a = 0
  let b = 0
  let c = 0
  let h = 0
  meas tran a find y1 at=$&tp1
  meas tran b find y1 at=$&tp3
  meas tran c find y2 at=$&tp4
  meas tran h find y1 at=$&th
  if a = 0
    let failed = 1
  end
  if b = 0
    let failed = 1
  end
  if c = 0
    let failed = 1
  end
  if h = 0
    let failed = 1
  end
  let sum1[k] = a + b
  let res2[k] = c
  let sh_off[k] = a - level[k]
  if crossed[k] > 0.5
    let cross_sum = cross_sum + h + c
    let cross_count = cross_count + 1
  else
    let loop_sum = loop_sum + h - c
    let loop_count = loop_count + 1
  end
  let k = k + 1
end

if failed = 1
  echo "mx2_gain: a sample could not be read"
  quit 1
end
if loop_count = 0
  echo "mx2_gain: no input has its P4 straight"
  quit 1
end
if cross_count = 0
  echo "mx2_gain: no input has its P4 crossed"
  quit 1
end

* ---------------------------------------------------------- gain error
let worst = 0
let j = 0
let gain_zero = 1
while j < 3
  let gain = (res2[2*j + 1] - res2[2*j]) / (sum1[2*j + 1] - sum1[2*j])
  let error_pct = abs(gain - 1) * 100
  let g[j] = error_pct
  if error_pct > worst
    let worst = error_pct
  end
  if j = 1
    let gain_zero = gain
  end
  let j = j + 1
end
let e_pos = g[0]
let e_zero = g[1]
let e_neg = g[2]
echo "gain_error_pos_pct = $&e_pos"
echo "gain_error_zero_pct = $&e_zero"
echo "gain_error_neg_pct = $&e_neg"
echo "gain_error_pct = $&worst"

* ---------------------------------------------------------- offsets
* S/H offsets: Y1 against the input (mean of the six samples), and the
* held residue against Y2 straight (Y1 - Y2) and crossed (Y1 + Y2).
* Loop offset: the d = 0 pair's residue at zero input.  The first cycle
* adds the loop offset less the crossed S/H offset, every later cycle
* the loop offset plus the straight one with the other sign, so the
* input-referred offset is sh + (loop - cross)/2 - (loop + straight)(1/2 - 2^-9).
let sh = mean(sh_off)
let straight = loop_sum / loop_count
let cross = cross_sum / cross_count
let loop = (res2[2] + res2[3] - gain_zero * (sum1[2] + sum1[3])) / 2
let offset_in = sh + (loop - cross) / 2 - (loop + straight) * (1/2 - 1/512)
let sh_offset_mv = sh * 1e3
let sh_loop_offset_mv = straight * 1e3
let sh_cross_offset_mv = cross * 1e3
let loop_offset_mv = loop * 1e3
let input_offset_mv = offset_in * 1e3
let input_offset_lsb = abs(offset_in) / 1.5625e-3
echo "sh_offset_mv = $&sh_offset_mv"
echo "sh_loop_offset_mv = $&sh_loop_offset_mv"
echo "sh_cross_offset_mv = $&sh_cross_offset_mv"
echo "loop_offset_mv = $&loop_offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "input_offset_lsb = $&input_offset_lsb"
.endc
.end
