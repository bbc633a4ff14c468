OLAN-doubler phase generator on the 4 MHz clock
* ------------------------------------------------------------------
* phasegen.sp  phase timing, decode and power of phasegen
* ------------------------------------------------------------------
.option num_threads=1

* ================================================================== supplies
* The clock and enable cells have a supply of their own at the VDDA
* level, so the power figure is the phase generator's alone.
Vsupply_p vdda_p 0 {vdd}
Vsupply_l vdda_l 0 {vdd}
Vsupply_c vdda_c 0 {vdd}
Vmid      vmid   0 0.9

* ================================================================== clock
* 50 % duty at the 50 % points. Rising edges at 10.5 ns + k 250 ns at the
* input of each unit's clock cell.
Vclock clock 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)

* ================================================================== enables
* One frame excerpt, a clock a row:
*   k = 0, 1     acquisition
*   k = 2 to 9   P1 P2 and P3 P4 in turn, four doublings, the first P4
*                with the residue sampled crossed
*   k = 10       phi1 P1 of the last decision, phi2 ACQ
*   k = 11, 12   acquisition
* The phi2 enables change at the rising clock edge plus delay, and the
* phi1 enables at the falling edge plus delay, with 0.5 ns edges, both
* counted from the clock cell's input to the enable cells' inputs.
* ENP13 is held high and ENP1 is low only for the phi1 of P3, as the
* controller drives them. MX_RST, CS_IN and CF_CM are then on in every
* phi1, CF_X in every phi1 but that of P3, and MX_RST passes from phi1
* early to phi2 early in acquisition.
* Each pin is driven by the cell that the routed controller places on
* it: a clkdlybuf4s15_1 on every enable and the HI side of a conb_1 on
* ENP13, which the controller holds high.
.subckt enable_source ENACQ ENP2 ENP4 ENLAT ENP13 ENP1 ENCROSS VDDC params: delay=2n
Vacq  acq_src  0 pwl(0 {vdd} {510.5n+delay} {vdd} {511n+delay} 0
+                    {2510.5n+delay} 0 {2511n+delay} {vdd})
Vp2   p2_src   0 pwl(0 0
+                    {510.5n+delay} 0 {511n+delay} {vdd} {760.5n+delay} {vdd} {761n+delay} 0
+                    {1010.5n+delay} 0 {1011n+delay} {vdd} {1260.5n+delay} {vdd} {1261n+delay} 0
+                    {1510.5n+delay} 0 {1511n+delay} {vdd} {1760.5n+delay} {vdd} {1761n+delay} 0
+                    {2010.5n+delay} 0 {2011n+delay} {vdd} {2260.5n+delay} {vdd} {2261n+delay} 0)
Vp4   p4_src   0 pwl(0 0
+                    {760.5n+delay} 0 {761n+delay} {vdd} {1010.5n+delay} {vdd} {1011n+delay} 0
+                    {1260.5n+delay} 0 {1261n+delay} {vdd} {1510.5n+delay} {vdd} {1511n+delay} 0
+                    {1760.5n+delay} 0 {1761n+delay} {vdd} {2010.5n+delay} {vdd} {2011n+delay} 0
+                    {2260.5n+delay} 0 {2261n+delay} {vdd} {2510.5n+delay} {vdd} {2511n+delay} 0)
Vx    x_src    0 pwl(0 0
+                    {760.5n+delay} 0 {761n+delay} {vdd} {1010.5n+delay} {vdd} {1011n+delay} 0)
Vlat  lat_src  0 pwl(0 0
+                    {510.5n+delay} 0 {511n+delay} {vdd} {760.5n+delay} {vdd} {761n+delay} 0
+                    {1010.5n+delay} 0 {1011n+delay} {vdd} {1260.5n+delay} {vdd} {1261n+delay} 0
+                    {1510.5n+delay} 0 {1511n+delay} {vdd} {1760.5n+delay} {vdd} {1761n+delay} 0
+                    {2010.5n+delay} 0 {2011n+delay} {vdd} {2260.5n+delay} {vdd} {2261n+delay} 0
+                    {2510.5n+delay} 0 {2511n+delay} {vdd} {2760.5n+delay} {vdd} {2761n+delay} 0)
Vp1   p1_src   0 pwl(0 {vdd}
+                    {635.5n+delay} {vdd} {636n+delay} 0 {885.5n+delay} 0 {886n+delay} {vdd}
+                    {1135.5n+delay} {vdd} {1136n+delay} 0 {1385.5n+delay} 0 {1386n+delay} {vdd}
+                    {1635.5n+delay} {vdd} {1636n+delay} 0 {1885.5n+delay} 0 {1886n+delay} {vdd}
+                    {2135.5n+delay} {vdd} {2136n+delay} 0 {2385.5n+delay} 0 {2386n+delay} {vdd})
Xacq  acq_src 0 0 VDDC VDDC ENACQ   sky130_fd_sc_hd__clkdlybuf4s15_1
Xp2   p2_src  0 0 VDDC VDDC ENP2    sky130_fd_sc_hd__clkdlybuf4s15_1
Xp4   p4_src  0 0 VDDC VDDC ENP4    sky130_fd_sc_hd__clkdlybuf4s15_1
Xlat  lat_src 0 0 VDDC VDDC ENLAT   sky130_fd_sc_hd__clkdlybuf4s15_1
Xp1   p1_src  0 0 VDDC VDDC ENP1    sky130_fd_sc_hd__clkdlybuf4s15_1
Xx    x_src   0 0 VDDC VDDC ENCROSS sky130_fd_sc_hd__clkdlybuf4s15_1
Xp13  0 0 VDDC VDDC ENP13 p13_low   sky130_fd_sc_hd__conb_1
Xwacq ENACQ 0 wire
Xwp2  ENP2  0 wire
Xwp4  ENP4  0 wire
Xwlat ENLAT 0 wire
Xwp13 ENP13 0 wire
Xwp1  ENP1  0 wire
Xwx   ENCROSS 0 wire
.ends enable_source

* ================================================================== comparators
* Decisions (1,1) (0,0) (0,1) (1,0) (1,1) are set in mid-P1 of
* k = 2, 4, 6, 8, 10. DP and DN take them 1.5 ns after LATCH rises, as
* the SR latches do, and hold them while LATCH is low.
Vdecp decp 0 pwl(0 0 570.5n 0 571n {vdd} 1070.5n {vdd} 1071n 0 2070.5n 0 2071n {vdd})
Vdecn decn 0 pwl(0 0 570.5n 0 571n {vdd} 1070.5n {vdd} 1071n 0 1570.5n 0 1571n {vdd}
+                2070.5n {vdd} 2071n 0 2570.5n 0 2571n {vdd})

.subckt decision_source LATCH DECP DECN DP DN VSSA
Ain  [LATCH DECP DECN] [strobe wantp wantn] comparator_in
Adp  wantp strobe null null dpq null comparator_latch
Adn  wantn strobe null null dnq null comparator_latch
Aout [dpq dnq] [dps dns] comparator_out
Rdp  dps DP 2k
Rdn  dns DN 2k
Xwdp DP VSSA wire
Xwdn DN VSSA wire
Cdp  DP VSSA 20f
Cdn  DN VSSA 20f
.ends decision_source

.model comparator_in    adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model comparator_latch d_dff(clk_delay=1.5n set_delay=1n reset_delay=1n ic=0 rise_delay=1p fall_delay=1p)
.model comparator_out   dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)

* ================================================================== switch gate loads
* Transmission gates of the analog blocks, both halves of the
* differential circuit, channels held at mid-range.
.subckt gateload_n LINE MID VSSA
XMa MID LINE MID VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb MID LINE MID VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xw  LINE VSSA wire
.ends gateload_n

.subckt gateload_p LINE MID VDDA VSSA
XMa MID LINE MID VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMb MID LINE MID VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xw  LINE VSSA wire
.ends gateload_p

* reset lines also reach both summing-node switches and the OTA's RST gate
.subckt resetload_n LINE MID VSSA
XMa MID LINE MID VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb MID LINE MID VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc MID LINE MID VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends resetload_n

.subckt resetload_p LINE MID VDDA
XMa MID LINE MID VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends resetload_p

* two StrongARM clock inputs: tail device and four precharge devices each
.subckt strobeload LINE VDDA VSSA
XMt1 VSSA LINE VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt2 VSSA LINE VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1 VDDA LINE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 VDDA LINE VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xw   LINE VSSA wire
.ends strobeload

* ================================================================== device under test
* The same phase generator twice, with the enables at the two ends of
* the controller's output delay. d_cosim cannot run at zero delay, so
* 0.1 ns after the edge at the clock cell's input stands for an
* immediate controller.
.subckt loaded_phasegen CLOCK DECP DECN MID VDDC VDDA VSSA params: delay=2n
Xenables enacq enp2 enp4 enlat enp13 enp1 encross VDDC enable_source delay={delay}
Xdecisions latch DECP DECN dp dn VSSA decision_source

* CLK comes from the cell that the controller's constraints name as the
* driver of its clock, which is the same net.
Xclockcell CLOCK VSSA VSSA VDDC VDDC clock_pin sky130_fd_sc_hd__clkbuf_4
Xwclock    clock_pin VSSA wire

Xdut clock_pin enacq enp2 enp4 enlat enp13 enp1 encross dp dn
+    shrst shrstb shin shinb shloop shloopb shloopx shloopxb shfb shfbb mxrst mxrstb
+    csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb csout csoutb
+    cfx cfout cfoutb cfcm cfcmb latch VDDA VSSA phasegen
Xlshrst   shrst   MID VSSA      gateload_n
Xlshrstr  shrst   MID VSSA      resetload_n
Xlshrstb  shrstb  MID VDDA VSSA gateload_p
Xlshrstbr shrstb  MID VDDA      resetload_p
Xlshin    shin    MID VSSA      gateload_n
Xlshinb   shinb   MID VDDA VSSA gateload_p
Xlshloop  shloop  MID VSSA      gateload_n
Xlshloopb shloopb MID VDDA VSSA gateload_p
Xlshlx    shloopx  MID VSSA      gateload_n
Xlshlxb   shloopxb MID VDDA VSSA gateload_p
Xlshfb    shfb    MID VSSA      gateload_n
Xlshfbb   shfbb   MID VDDA VSSA gateload_p
Xlmxrst   mxrst   MID VSSA      gateload_n
Xlmxrstr  mxrst   MID VSSA      resetload_n
Xlmxrstb  mxrstb  MID VDDA VSSA gateload_p
Xlmxrstbr mxrstb  MID VDDA      resetload_p
Xlcsin    csin    MID VSSA      gateload_n
Xlcsinb   csinb   MID VDDA VSSA gateload_p
Xlcsrefp  csrefp  MID VSSA      gateload_n
Xlcsrefpb csrefpb MID VDDA VSSA gateload_p
Xlcsrefn  csrefn  MID VSSA      gateload_n
Xlcsrefnb csrefnb MID VDDA VSSA gateload_p
Xlcsrefz  csrefz  MID VSSA      gateload_n
Xlcsrefzb csrefzb MID VDDA VSSA gateload_p
Xlcsout   csout   MID VSSA      gateload_n
Xlcsoutb  csoutb  MID VDDA VSSA gateload_p
Xlcfx     cfx     MID VSSA      gateload_n
Xlcfout   cfout   MID VSSA      gateload_n
Xlcfoutb  cfoutb  MID VDDA VSSA gateload_p
Xlcfcm    cfcm    MID VSSA      gateload_n
Xlcfcmb   cfcmb   MID VDDA VSSA gateload_p
Xllatch   latch   VDDA VSSA     strobeload
.ends loaded_phasegen

Xprompt clock decp decn vmid vdda_c vdda_p 0 loaded_phasegen delay=0.1n
Xlate   clock decp decn vmid vdda_c vdda_l 0 loaded_phasegen delay=10n

* ================================================================== measurement
.control
option num_threads=1
save clock vdda_p vsupply_p#branch
foreach unit prompt late
  foreach line shrst shrstb shin shinb shloop shloopb shloopx shloopxb shfb shfbb mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb csout csoutb cfx cfout cfoutb cfcm cfcmb latch
    save x{$unit}.{$line}
  end
  save x{$unit}.xdut.phi1e x{$unit}.xdut.phi2e x{$unit}.clock_pin
  foreach enable acq p2 p4 lat cross p13 p1
    save x{$unit}.xdut.{$enable}
  end
  foreach enable acq p2 p4 lat x p1
    save x{$unit}.xenables.{$enable}_src
  end
end

* Only edges matter, so the step may grow to 2 ns between them and
* reltol is relaxed from the configuration's 1e-4. At tt that moved
* every timing figure by under 5 ps.
option reltol=1e-3
option klu
tran 0.1n 3220n 0 2n

* thresholds and sample pairs
let supply = mean(v(vdda_p))
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
let big = 1
let npoints = length(time)
let t0 = time[0,npoints-2]
let t1 = time[1,npoints-1]

* Edge e sits at 135.5 ns + e 125 ns. Even e is a falling CLK edge
* (phi1 to phi2), odd e a rising one. Every line settles within 30 ns.
let nedges = 25
let e = 0
while e < nedges
  let start = 135.5e-9 + e*125e-9
  let w{$&e} = (t1 gt start) and (t1 le start + 30e-9)
  let e = e + 1
end

* Half h is phi1 of clock h/2 when even, phi2 when odd, sampled mid-phase.
let nhalves = 26
let h = 1
while h < nhalves
  let at = 73e-9 + h*125e-9
  let s{$&h} = (t0 lt at) and (t1 ge at)
  let h = h + 1
end

* Expected true lines by half, 0 to 25
compose want_shrst  values 0 1 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 1 0 1 0 1
compose want_shin   values 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1
compose want_shloop values 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0
compose want_shloopx values 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_shfb   values 1 0 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 0 1 0 1 0
compose want_mxrst  values 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 1 1 1 1
compose want_csin   values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose want_csrefp values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_csrefn values 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose want_csrefz values 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0
compose want_csout  values 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0
compose want_cfx    values 1 0 1 0 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 0 1 0 1 0
compose want_cfout  values 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0
compose want_cfcm   values 1 0 1 0 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 1 1 0 1 0 1 0
compose want_latch  values 0 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0

* Line table. Polarity 1 marks a PMOS gate line (on when low). Early1
* and early2 mark lines that follow phi1 early and phi2 early, strobe
* the comparator strobe, and gapped the lines that change phase while
* on, whose break at that edge is the non-overlap and not a pulse.
set lines = ( shrst shrstb shin shinb shloop shloopb shloopx shloopxb shfb shfbb mxrst mxrstb csin csinb csrefp csrefpb csrefn csrefnb csrefz csrefzb csout csoutb cfx cfout cfoutb cfcm cfcmb latch )
set bases = ( shrst shrst shin shin shloop shloop shloopx shloopx shfb shfb mxrst mxrst csin csin csrefp csrefp csrefn csrefn csrefz csrefz csout csout cfx cfout cfout cfcm cfcm latch )
compose polarity values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0
compose early1   values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose early2   values 1 1 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0
compose strobe   values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
compose gapped   values 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 0 0 1 1 0
compose decoded  values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let nlines = 28

* Each sampling switch against its own early switch, both halves of a
* gate taken at their worst: the early line's last turn-off and the
* main line's first.
set pair_early  = ( mxrst  shrst  shrst   shrst    cfx )
set pair_earlyb = ( mxrstb shrstb shrstb  shrstb   cfx )
set pair_main   = ( csin   shin   shloop  shloopx  cfout )
set pair_mainb  = ( csinb  shinb  shloopb shloopxb cfoutb )
set pair_names  = ( mxrst_csin shrst_shin shrst_shloop shrst_shloopx cfx_cfout )
let npairs = 5

* A pulse counts from 130 ns, after the start-up of the latches. A break
* shorter than 20 ns on a gapped line is its non-overlap.
let pulse_from = 130e-9
let gap_max = 20e-9

let nonoverlap = big
let early = big
let early_rise = big
let latch_delay = big
let latch_lead = big
let edge = 0
let decode_errors = 0
let logic_errors = 0
let short_pulses = 0
let found_gaps = 0
let found_leads = 0
let found_latches = 0
let found_phases = 0
let phase_min = big
let p = 0
while p < npairs
  let lead_pair{$&p} = big
  let found_pair{$&p} = 0
  let p = p + 1
end

foreach unit prompt late

  * ---------------------------------------------------------- phase widths
  * The shortest early-phase pulse, less 1 ns of driver skew, is the
  * shortest pulse that a switch line may make.
  let shortest_phase = big
  foreach phase phi1e phi2e
    let y0 = v(x{$unit}.xdut.{$phase})[0,npoints-2]
    let y1 = v(x{$unit}.xdut.{$phase})[1,npoints-1]
    let flat = y1 eq y0
    let tx = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + flat)
    let up = (y0 lt half) and (y1 ge half) and (t1 gt pulse_from)
    let dn = (y0 ge half) and (y1 lt half) and (t1 gt pulse_from)
    let t_up = tx*up + big*(1 - up)
    let t_dn = tx*dn + big*(1 - dn)
    let rise_at = vecmin(t_up)
    while rise_at lt big
      let fall_at = vecmin(t_dn + big*(t_dn le rise_at))
      if fall_at lt big
        let shortest_phase = min(shortest_phase, fall_at - rise_at)
        let phase_min = min(phase_min, fall_at - rise_at)
        let found_phases = found_phases + 1
      end
      let rise_at = vecmin(t_up + big*(t_up le fall_at))
    end
  end
  let pulse_min = shortest_phase - 1e-9

  * latest off and earliest on per edge, split into early and main
  let off_early = vector(nedges)*0 - big
  let off_main  = vector(nedges)*0 - big
  let off_main_first = vector(nedges)*0 + big
  let on_early  = vector(nedges)*0 + big
  let on_main   = vector(nedges)*0 + big
  let strobe_on = vector(nedges)*0 + big

  let i = 0
  while i < nlines
    let index = i + 1
    set line = $lines[$&index]
    set base = $bases[$&index]
    let pol = polarity[i]
    let dec = decoded[i]

    * crossings at half, 10 % and 90 % of the supply
    let y0 = v(x{$unit}.{$line})[0,npoints-2]
    let y1 = v(x{$unit}.{$line})[1,npoints-1]
    let flat = y1 eq y0
    let tx_half = t0 + (half - y0)*(t1 - t0)/(y1 - y0 + flat)
    let tx_low  = t0 + (low - y0)*(t1 - t0)/(y1 - y0 + flat)
    let tx_high = t0 + (high - y0)*(t1 - t0)/(y1 - y0 + flat)
    let up_half = (y0 lt half) and (y1 ge half)
    let dn_half = (y0 ge half) and (y1 lt half)
    let t_up   = tx_half*up_half + big*(1 - up_half)
    let t_dn   = tx_half*dn_half + big*(1 - dn_half)
    let up_low  = (y0 lt low) and (y1 ge low)
    let up_high = (y0 lt high) and (y1 ge high)
    let dn_low  = (y0 gt low) and (y1 le low)
    let dn_high = (y0 gt high) and (y1 le high)
    let t_up_low  = tx_low*up_low + big*(1 - up_low)
    let t_up_high = tx_high*up_high + big*(1 - up_high)
    let t_dn_low  = tx_low*dn_low + big*(1 - dn_low)
    let t_dn_high = tx_high*dn_high + big*(1 - dn_high)
    if pol = 1
      let t_on = t_dn
      let t_off = t_up
    else
      let t_on = t_up
      let t_off = t_dn
    end

    let toff_{$line} = vector(nedges)*0 + big
    let e = 0
    while e < nedges
      let outside = big*(1 - w{$&e})
      let first_on = vecmin(t_on + outside)
      let first_off = vecmin(t_off + outside)
      let falling_clock = (e % 2) eq 0
      let toff_{$line}[$&e] = first_off

      * 10-90 edges
      let rise_a = vecmin(t_up_low + outside)
      let rise_b = vecmin(t_up_high + outside)
      if (rise_a lt big) and (rise_b lt big) and (rise_b gt rise_a)
        let edge = max(edge, rise_b - rise_a)
      end
      let fall_a = vecmin(t_dn_high + outside)
      let fall_b = vecmin(t_dn_low + outside)
      if (fall_a lt big) and (fall_b lt big) and (fall_b gt fall_a)
        let edge = max(edge, fall_b - fall_a)
      end

      if strobe[i] = 1
        if first_on lt big
          let strobe_on[$&e] = first_on
        end
      else
        * which lines lead at this edge
        let off_is_early = ((early1[i] eq 1) and falling_clock) or ((early2[i] eq 1) and not falling_clock)
        let on_is_early = ((early2[i] eq 1) and falling_clock) or ((early1[i] eq 1) and not falling_clock)
        if first_off lt big
          if off_is_early
            let off_early[$&e] = max(off_early[$&e], first_off)
          else
            let off_main[$&e] = max(off_main[$&e], first_off)
            let off_main_first[$&e] = min(off_main_first[$&e], first_off)
          end
        end
        if first_on lt big
          if on_is_early
            let on_early[$&e] = min(on_early[$&e], first_on)
          else
            let on_main[$&e] = min(on_main[$&e], first_on)
          end
        end
      end
      let e = e + 1
    end

    * levels at mid-phase against the truth table
    let h = 1
    while h < nhalves
      let level = vecmax(s{$&h}*y1 - (1 - s{$&h})*10)
      let want = want_{$base}[h]
      if pol = 1
        let want = 1 - want
      end
      let wrong = (level gt half) ne want
      let logic_errors = logic_errors + wrong
      let in_p2 = (h eq 5) or (h eq 9) or (h eq 13) or (h eq 17)
      if dec and in_p2
        let decode_errors = decode_errors + wrong
      end
      let h = h + 1
    end

    * ---------------------------------------------------------- short pulses
    * Every interval between two crossings, on or off, is a pulse unless
    * it lasts a phase or is the non-overlap break of a gapped line.
    let t_on = t_on + big*(t_on lt pulse_from)
    let t_off = t_off + big*(t_off lt pulse_from)
    let next_on = vecmin(t_on)
    let next_off = vecmin(t_off)
    let last_at = min(next_on, next_off)
    let was_on = next_on lt next_off
    while last_at lt big
      let next_on = vecmin(t_on + big*(t_on le last_at))
      let next_off = vecmin(t_off + big*(t_off le last_at))
      let next_at = min(next_on, next_off)
      if next_at lt big
        let span = next_at - last_at
        let gap_break = (was_on eq 0) and (gapped[i] eq 1) and (span lt gap_max)
        if (span lt pulse_min) and not gap_break
          let short_pulses = short_pulses + 1
        end
      end
      let was_on = next_on lt next_off
      let last_at = next_at
    end
    let i = i + 1
  end

  * worst gap and lead over the edges
  let e = 0
  while e < nedges
    let last_off = max(off_early[$&e], off_main[$&e])
    let first_on = min(on_early[$&e], on_main[$&e])
    if (last_off gt 0) and (first_on lt big)
      let nonoverlap = min(nonoverlap, first_on - last_off)
      let found_gaps = found_gaps + 1
    end
    if (off_early[$&e] gt 0) and (off_main_first[$&e] lt big)
      let early = min(early, off_main_first[$&e] - off_early[$&e])
      let found_leads = found_leads + 1
    end
    if (on_early[$&e] lt big) and (on_main[$&e] lt big)
      let early_rise = min(early_rise, on_main[$&e] - on_early[$&e])
    end
    if (strobe_on[$&e] lt big) and (last_off gt 0) and (first_on lt big)
      let latch_delay = min(latch_delay, strobe_on[$&e] - last_off)
      let latch_lead = min(latch_lead, first_on - strobe_on[$&e])
      let found_latches = found_latches + 1
    end
    let e = e + 1
  end

  * each sampling switch against its own early switch
  let p = 0
  while p < npairs
    let index = p + 1
    set name_e = $pair_early[$&index]
    set name_eb = $pair_earlyb[$&index]
    set name_m = $pair_main[$&index]
    set name_mb = $pair_mainb[$&index]
    let e = 0
    while e < nedges
      let off_e = toff_{$name_e}[$&e]
      let off_eb = toff_{$name_eb}[$&e]
      let off_m = min(toff_{$name_m}[$&e], toff_{$name_mb}[$&e])
      if (off_e lt big) and (off_eb lt big) and (off_m lt big)
        let lead_pair{$&p} = min(lead_pair{$&p}, off_m - max(off_e, off_eb))
        let found_pair{$&p} = found_pair{$&p} + 1
      end
      let e = e + 1
    end
    let p = p + 1
  end
end

* supply power over the four doublings, k = 2 to 9, prompt enables
let current = -vsupply_p#branch
let i0 = current[0,npoints-2]
let i1 = current[1,npoints-1]
let inside = (t0 ge 510.5e-9) and (t1 le 2510.5e-9)
let charge = mean(0.5*(i0 + i1)*(t1 - t0)*inside)*(npoints - 1)
let power = charge*supply/2e-6

* CLK pin at mid-phase, high in even halves, against the supply
let clock_swing = 10
foreach unit prompt late
  let y1 = v(x{$unit}.clock_pin)[1,npoints-1]
  let lowest_high = 10
  let highest_low = -10
  let h = 1
  while h < nhalves
    let level = vecmax(s{$&h}*y1 - (1 - s{$&h})*10)
    if (h % 2) eq 0
      let lowest_high = min(lowest_high, level)
    else
      let highest_low = max(highest_low, level)
    end
    let h = h + 1
  end
  let clock_swing = min(clock_swing, lowest_high - highest_low)
end
let clock_swing_pct = 100*clock_swing/supply

* latched enables at mid-phase of the phase they gate, against the level
* that their cell was given; ENP13's cell is tied high
set latched = ( acq p2 p4 lat cross p13 p1 )
set sources = ( acq p2 p4 lat x p13 p1 )
compose gated_phase values 2 2 2 2 2 1 1
let enable_level = 10
foreach unit prompt late
  let i = 0
  while i < 7
    let index = i + 1
    set latch = $latched[$&index]
    set source = $sources[$&index]
    let y1 = v(x{$unit}.xdut.{$latch})[1,npoints-1]
    if i = 5
      let want1 = 0*y1 + supply
    else
      let want1 = v(x{$unit}.xenables.{$source}_src)[1,npoints-1]
    end
    let h = gated_phase[i]
    while h < nhalves
      let level = vecmax(s{$&h}*y1 - (1 - s{$&h})*10)
      let want = vecmax(s{$&h}*want1 - (1 - s{$&h})*10) gt half
      let enable_level = min(enable_level, want*level + (1 - want)*(supply - level))
      let h = h + 2
    end
    let i = i + 1
  end
end
let enable_level_pct = 100*enable_level/supply

* ================================================================== figures
* Every figure needs its edges to exist. A design that loses a line
* prints no timing figure, so the run fails.
let found_pairs = 1
let p = 0
while p < npairs
  let found_pairs = found_pairs and (found_pair{$&p} ge 2)
  let p = p + 1
end
if (found_gaps gt 40) and (found_leads gt 20) and (found_latches ge 10) and (edge gt 0) and found_pairs and (found_phases ge 40)
  let p = 0
  while p < npairs
    let index = p + 1
    set pair = $pair_names[$&index]
    let lead_ns = lead_pair{$&p}*1e9
    echo "lead_{$pair}_ns = $&lead_ns"
    let early = min(early, lead_pair{$&p})
    let p = p + 1
  end
  let nonoverlap_ns = nonoverlap*1e9
  let early_ns = early*1e9
  let early_rise_ns = early_rise*1e9
  let latch_delay_ns = latch_delay*1e9
  let latch_lead_ns = latch_lead*1e9
  let edge_ns = edge*1e9
  let shortest_phase_ns = phase_min*1e9
  echo "nonoverlap_ns = $&nonoverlap_ns"
  echo "early_ns = $&early_ns"
  echo "early_rise_ns = $&early_rise_ns"
  echo "latch_delay_ns = $&latch_delay_ns"
  echo "latch_lead_ns = $&latch_lead_ns"
  echo "edge_ns = $&edge_ns"
  echo "shortest_phase_ns = $&shortest_phase_ns"
  echo "short_pulses = $&short_pulses"
else
  echo "phase edges missing: $&found_gaps gaps, $&found_leads leads, $&found_latches strobes, $&found_phases phases"
end
let power_mw = power*1e3
echo "power_mw = $&power_mw"
echo "clock_swing_pct = $&clock_swing_pct"
echo "enable_level_pct = $&enable_level_pct"
echo "decode_errors = $&decode_errors"
echo "logic_errors = $&logic_errors"
.endc

.end
