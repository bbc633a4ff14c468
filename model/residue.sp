* ------------------------------------------------------------------
* residue.sp  first residues of the S/H and drawn MX2
* ------------------------------------------------------------------
* Body of a deck that model/run_model.py completes with the corner
* header, the cells and cells/sha.spice.  Each input takes four clocks:
* two of acquisition, P1/P2, P3/P4.  Decisions are forced, so every
* input keeps the d of its region, and the comparators still load Y1.

* A residue within 1 mV needs far less than the gain bench's 2e-4.
.option reltol=1e-3 vntol=1e-6 abstol=1e-12

* ---------------------------------------------------------- timing
.param tclk   = 250n
.param tramp  = 0.5u
.param tstart = 0.8u
.param tinput = {4 * tclk}
.param tstop  = {tstart + 6 * tinput}
.csparam supply = {vdd}

* ---------------------------------------------------------- inputs
* The six inputs v0 to v5 come from run_model.py.  Their decisions are
* forced below: 0, 0, +1, +1, -1, -1.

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

* ---------------------------------------------------------- input source
Vinp inp_src 0 pwl(0 0 {tramp} {0.9 + v0/2}
+ {tstart + 1*tinput} {0.9 + v0/2}  {tstart + 1*tinput + 0.1n} {0.9 + v1/2}
+ {tstart + 2*tinput} {0.9 + v1/2}  {tstart + 2*tinput + 0.1n} {0.9 + v2/2}
+ {tstart + 3*tinput} {0.9 + v2/2}  {tstart + 3*tinput + 0.1n} {0.9 + v3/2}
+ {tstart + 4*tinput} {0.9 + v3/2}  {tstart + 4*tinput + 0.1n} {0.9 + v4/2}
+ {tstart + 5*tinput} {0.9 + v4/2}  {tstart + 5*tinput + 0.1n} {0.9 + v5/2})
Vinn inn_src 0 pwl(0 0 {tramp} {0.9 - v0/2}
+ {tstart + 1*tinput} {0.9 - v0/2}  {tstart + 1*tinput + 0.1n} {0.9 - v1/2}
+ {tstart + 2*tinput} {0.9 - v1/2}  {tstart + 2*tinput + 0.1n} {0.9 - v2/2}
+ {tstart + 3*tinput} {0.9 - v2/2}  {tstart + 3*tinput + 0.1n} {0.9 - v3/2}
+ {tstart + 4*tinput} {0.9 - v3/2}  {tstart + 4*tinput + 0.1n} {0.9 - v4/2}
+ {tstart + 5*tinput} {0.9 - v4/2}  {tstart + 5*tinput + 0.1n} {0.9 - v5/2})
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* forced decisions (DP, DN): (0,1) twice, (1,1) twice, (0,0) twice
Vdp dp_src 0 pwl(0 0
+ {tstart + 2*tinput} 0 {tstart + 2*tinput + 0.2n} {vdd}
+ {tstart + 4*tinput} {vdd} {tstart + 4*tinput + 0.2n} 0)
Vdn dn_src 0 pwl(0 0 {tramp} {vdd}
+ {tstart + 4*tinput} {vdd} {tstart + 4*tinput + 0.2n} 0)
Rdp dp_src dp 1k
Rdn dn_src dn 1k

* ---------------------------------------------------------- phases
Vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50

* phi2 enables, 2 ns after the rising edge of their clock
Venacq  eacq_src 0 pulse(0 {vdd} {tstart + 2n}          0.2n 0.2n {2*tclk - 0.4n} {tinput})
Venp2   ep2_src  0 pulse(0 {vdd} {tstart + 2*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Venp4   ep4_src  0 pulse(0 {vdd} {tstart + 3*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Renacq  eacq_src enacq 1k
Renp2   ep2_src  enp2  1k
Renp4   ep4_src  enp4  1k

* phi1 enables, 2 ns after the falling edge before their clock, so CF_X
* stays open in P3 only
Venp13 ep13_src 0 pwl(0 0 {tramp} {vdd})
Venp1  ep1_src  0 pulse(0 {vdd} {tstart - tclk/2 + 2n} 0.2n 0.2n {3*tclk - 0.4n} {tinput})
Renp13 ep13_src enp13 1k
Renp1  ep1_src  enp1  1k

* residue sampled straight; the model holds one S/H offset for both paths
Vencross encross 0 0

* test bus deselected, as in normal conversion
Vsela0 sela0 0 0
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
Ctbp tbp 0 10p
Ctbn tbn 0 10p

* wire loads
XW1 y1p vssa wire
XW2 y1n vssa wire
XW3 y2p vssa wire
XW4 y2n vssa wire
XW5 vcmi vssa wire
XW6 vcmo vssa wire

.tran 0.5n {tstop} 0 5n
.save v(y1p) v(y1n) v(y2p) v(y2n) v(vinp) v(vinn) v(vrefp) v(vrefn)
.save v(shfb) v(shrst) v(mxrst) v(csrefz) v(cfout) v(cfx) v(csout)

.control
option num_threads=1
option klu
run
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
let vin = v(vinp) - v(vinn)

* ---------------------------------------------------------- samples
* Input k starts at tstart + k tinput.  Cs samples Y1 at the end of the
* phi1 of its clocks 2 and 3, Y2 is read at the end of clock 3, and the
* input just before the sampling instant at the end of clock 1.
let tinput = 1u
let tstart = 0.8u
let tclk = 250n
let k = 0
let failed = 0
while k < 6
  let t0 = tstart + tinput * k
  let tin = t0 + 2 * tclk - 10n
  let tp1 = t0 + 2.5 * tclk - 5n
  let tp3 = t0 + 3.5 * tclk - 5n
  let tp4 = t0 + 4 * tclk - 2n
  let a = 1e99
  let b = 1e99
  let c = 1e99
  let u = 1e99
  meas tran a find y1 at=$&tp1
  meas tran b find y1 at=$&tp3
  meas tran c find y2 at=$&tp4
  meas tran u find vin at=$&tin
  if (a > 1e90) | (b > 1e90) | (c > 1e90) | (u > 1e90)
    let failed = 1
  end
  echo "input $&k vin = $&u y1_p1 = $&a y1_p3 = $&b y2 = $&c"
  let k = k + 1
end

* ---------------------------------------------------------- slew rate
* Mean slope of Y2 from 10 to 60 % of the largest residue in its P4.
* The slope of the waveform itself is not used, because it follows the
* time step at this tolerance.
let t0 = tstart + 3 * tinput
let tfrom = t0 + 3.5 * tclk
let tfinal = t0 + 4 * tclk - 2n
let final = 1e99
let t10 = 1e99
let t60 = 1e99
meas tran final find y2 at=$&tfinal
let level10 = 0.1 * final
let level60 = 0.6 * final
meas tran t10 when y2=$&level10 cross=1 from=$&tfrom
meas tran t60 when y2=$&level60 cross=1 from=$&tfrom
if (final > 1e90) | (t10 > 1e90) | (t60 > 1e90)
  let failed = 1
  let slew = 0
else
  let slew = 0.5 * final / (t60 - t10)
end
echo "slew_rate = $&slew"

* ---------------------------------------------------------- reference
* VREFP - VREFN at the pins late in the P2 of the first d = +1 input
let vref = v(vrefp) - v(vrefn)
let tref = tstart + 2 * tinput + 3 * tclk - 5n
let vref_p2 = 1e99
meas tran vref_p2 find vref at=$&tref
if vref_p2 > 1e90
  let failed = 1
end
echo "vref = $&vref_p2"

* ---------------------------------------------------------- phase time
* Settled window of each loop for the first input, at half the supply,
* from the last line that closes the loop or releases its reset to the
* first line that freezes the sample.  The model takes the shortest.
*   hold  SH_FB up, to MX_RST down (P1)
*   P2    MX_RST down, CS_REFZ, CF_OUT and CF_X up, to CF_X down
*   P4    MX_RST down, CS_OUT and CF_X up, to CF_X or SH_RST down
* Falling edges are searched from a quarter phase on, past the dips of
* MX_RST between the phases of acquisition.
let half = supply / 2
let thold = tstart + 2 * tclk
let tp2 = thold + tclk / 2
let tp4 = thold + 1.5 * tclk
foreach name hold_fb hold_end p2_rst p2_ref p2_out p2_x p2_end p4_rst p4_out p4_x p4_end p4_sh
  let $name = 1e99
end
let tlate = thold + tclk / 8
meas tran hold_fb when v(shfb)=$&half rise=1 from=$&thold
meas tran hold_end when v(mxrst)=$&half fall=1 from=$&tlate
let tearly = tp2 - tclk / 4
let tlate = tp2 + tclk / 8
meas tran p2_rst when v(mxrst)=$&half fall=1 from=$&tearly
meas tran p2_ref when v(csrefz)=$&half rise=1 from=$&tp2
meas tran p2_out when v(cfout)=$&half rise=1 from=$&tp2
meas tran p2_x when v(cfx)=$&half rise=1 from=$&tp2
meas tran p2_end when v(cfx)=$&half fall=1 from=$&tlate
let tearly = tp4 - tclk / 4
let tlate = tp4 + tclk / 8
meas tran p4_rst when v(mxrst)=$&half fall=1 from=$&tearly
meas tran p4_out when v(csout)=$&half rise=1 from=$&tp4
meas tran p4_x when v(cfx)=$&half rise=1 from=$&tp4
meas tran p4_end when v(cfx)=$&half fall=1 from=$&tlate
meas tran p4_sh when v(shrst)=$&half fall=1 from=$&tlate
let phase_hold = hold_end - hold_fb
let phase_p2 = p2_end - max(max(p2_rst, p2_ref), max(p2_out, p2_x))
let phase_p4 = min(p4_end, p4_sh) - max(max(p4_rst, p4_out), p4_x)
foreach name hold_fb hold_end p2_rst p2_ref p2_out p2_x p2_end p4_rst p4_out p4_x p4_end p4_sh
  if $name > 1e90
    echo "residue: no edge $name"
    let failed = 1
  end
end
echo "phase_hold = $&phase_hold"
echo "phase_p2 = $&phase_p2"
echo "phase_p4 = $&phase_p4"

if failed = 1
  echo "residue: a sample could not be read"
  quit 1
end
echo "residue: done"
.endc
