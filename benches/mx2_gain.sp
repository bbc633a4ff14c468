OLAN-doubler multiply-by-two gain error on the 4 MHz phases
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

* reltol 2e-4 with a 5 ns step and KLU reads the gain error within
* 0.0005 % of reltol 1e-5 with 1 ns (tt sample 1, ss_cold sample 2)
.option reltol=2e-4 vntol=1e-6 abstol=1e-12

* tclk = 500n doubles every phase, for the settling term
.param tclk   = 250n
.param tramp  = 0.5u
.param tstart = 0.8u
.param tinput = {4 * tclk}
.param tstop  = {tstart + 6 * tinput}
.csparam tclk = {tclk}

* residue selected onto the test bus (1) or the bus tied low (0)
.param sel_residue = 1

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

* ---------------------------------------------------------- inputs
* pairs (V, d): (0.205, +1) (0.795, +1) (-0.195, 0) (0.195, 0)
* (-0.795, -1) (-0.205, -1); each held from its acquisition clock
.param v0 = 0.205
.param v1 = 0.795
.param v2 = -0.195
.param v3 = 0.195
.param v4 = -0.795
.param v5 = -0.205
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

* forced decisions (DP, DN): (1,1) (1,1) (0,1) (0,1) (0,0) (0,0)
Vdp dp_src 0 pwl(0 0 {tramp} {vdd}
+ {tstart + 2*tinput} {vdd} {tstart + 2*tinput + 0.2n} 0)
Vdn dn_src 0 pwl(0 0 {tramp} {vdd}
+ {tstart + 4*tinput} {vdd} {tstart + 4*tinput + 0.2n} 0)
Rdp dp_src dp 1k
Rdn dn_src dn 1k

* ---------------------------------------------------------- phases
* one clock from 50 ohm; the sequence repeats every four clocks.  As in
* the converter, Cs follows the held input in the second acquisition
* clock, so P1 meets no step that the converter never makes.
Vclk clk_src 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
Rclk clk_src clk 50

* phi2 enables, launched 2 ns after the rising edge of their clock
Venacq  eacq_src 0 pulse(0 {vdd} {tstart + 2n}          0.2n 0.2n {2*tclk - 0.4n} {tinput})
Venp2   ep2_src  0 pulse(0 {vdd} {tstart + 2*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Venp4   ep4_src  0 pulse(0 {vdd} {tstart + 3*tclk + 2n} 0.2n 0.2n {tclk - 0.4n} {tinput})
Renacq  eacq_src enacq 1k
Renp2   ep2_src  enp2  1k
Renp4   ep4_src  enp4  1k

* phi1 enables, launched 2 ns after the falling edge before their clock;
* CF_X stays open in P3 only
Venp13 ep13_src 0 pwl(0 0 {tramp} {vdd})
Venp1  ep1_src  0 pulse(0 {vdd} {tstart - tclk/2 + 2n} 0.2n 0.2n {3*tclk - 0.4n} {tinput})
Renp13 ep13_src enp13 1k
Renp1  ep1_src  enp1  1k

* test-bus select, static
Vsela0 sela0 0 pwl(0 0 {tramp} {vdd * sel_residue})
Vsela1 sela1 0 0

* ---------------------------------------------------------- circuit
XBIAS ibias vrefp vrefn vcmi vcmo vthp vthn ib1 ib2 ib3 ib4 vdda vssa bias

XSHA vinp vinn y2p y2n y1p y1n vcmi vcmo ib1
+ shrst shrstb shin shinb shloop shloopb shfb shfbb vdda vssa sha

XMX2 y1p y1n y2p y2n vrefp vrefn vcmi vcmo ib2
+ mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb
+ csout csoutb cfx cfout cfoutb cfcm cfcmb vdda vssa mx2

XPG clk enacq enp2 enp4 enp2 enp13 enp1 dp dn
+ shrst shrstb shin shinb shloop shloopb shfb shfbb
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
.save v(y1p) v(y1n) v(y2p) v(y2n) v(vinp) v(vinn)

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
* input is read just before the sampling instant at the end of clock 1.
let tinput = 4 * tclk
let tstart = 0.8u
let k = 0
let failed = 0
let g = vector(3)
let sum1 = vector(6)
let res2 = vector(6)
let sh_off = vector(6)
while k < 6
  let t0 = tstart + tinput * k
  let tin = t0 + 2 * tclk - 10n
  let tp1 = t0 + 2.5 * tclk - 5n
  let tp3 = t0 + 3.5 * tclk - 5n
  let tp4 = t0 + 4 * tclk - 2n
  let a = 0
  let b = 0
  let c = 0
  let u = 0
  meas tran a find y1 at=$&tp1
  meas tran b find y1 at=$&tp3
  meas tran c find y2 at=$&tp4
  meas tran u find vin at=$&tin
  if a = 0
    let failed = 1
  end
  if c = 0
    let failed = 1
  end
  if u = 0
    let failed = 1
  end
  let sum1[k] = a + b
  let res2[k] = c
  let sh_off[k] = a - u
  let k = k + 1
end

if failed = 1
  echo "mx2_gain: a sample could not be read"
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
* S/H offset: Y1 against the input, mean of the six samples.  Loop
* offset: the d = 0 pair's residue at zero input.  Each cycle adds the
* loop offset and one more S/H offset to the residue, so the converter's
* input-referred offset is sh + (sh + loop) (1 - 2^-9).
let sh = mean(sh_off)
let loop = (res2[2] + res2[3] - gain_zero * (sum1[2] + sum1[3])) / 2
let offset_in = sh + (sh + loop) * (1 - 1/512)
let sh_offset_mv = sh * 1e3
let loop_offset_mv = loop * 1e3
let input_offset_lsb = abs(offset_in) / 1.5625e-3
echo "sh_offset_mv = $&sh_offset_mv"
echo "loop_offset_mv = $&loop_offset_mv"
echo "input_offset_lsb = $&input_offset_lsb"
.endc
.end
