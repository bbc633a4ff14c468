OLAN-doubler whole converter beside an undisturbed copy
* ------------------------------------------------------------------
* converter_pair.sp  converter under test and its undisturbed copy
* ------------------------------------------------------------------
.include $ROOT/benches/converter.inc

* The copy has SEL-A low and its enables 2 ns after the clock edge, and
* takes the decisions of the converter under test.
.param reference = 1

* ---------------------------------------------------------- controller delay
* The controller runs with a d_cosim delay of 2 ns, the shortest that
* takes the coarse solver settings, and reads a copy of CLK, from a clock
* cell of its own, that leads the converter's by 2 ns - ctl_delay where
* ctl_delay is shorter, so its enables leave ctl_delay after the
* converter's edge.  A buffer on each path adds the rest: only the
* converter under test sees ctl_delay, the copy 2 ns.  A buffer delay
* must be positive, so 1 ps is the least.  The comparators' outputs and
* SEL are then read up to 2 ns early; the decisions settle a phase
* before the edge that takes them.
.param cosim_delay = 2n
.param clock_lead  = {2n - min(ctl_delay, 2n)}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller.vvp"]
+ delay={cosim_delay}
Vclkc     clkc_src 0 pulse(0 {vdd} {tclock - clock_lead} 1n 1n 124n 250n)
Xclkcellc clkc_src 0 0 vclkcell vclkcell clkc sky130_fd_sc_hd__clkbuf_4
Xwclkc    clkc 0 wire
aread [clkc rstn dp dn sel1 sel0] [d_clk d_rstn d_dp d_dn d_sel1 d_sel0] to_logic
.model test_delay d_buffer rise_delay={max(ctl_delay - min(ctl_delay, 2n), 1p)}
+ fall_delay={max(ctl_delay - min(ctl_delay, 2n), 1p)}
.model reference_delay d_buffer rise_delay={max(2n - min(ctl_delay, 2n), 1p)}
+ fall_delay={max(2n - min(ctl_delay, 2n), 1p)}
atd1 d_enacq   t_enacq   test_delay
atd2 d_enp2    t_enp2    test_delay
atd3 d_enp4    t_enp4    test_delay
atd4 d_enlat   t_enlat   test_delay
atd5 d_enp13   t_enp13   test_delay
atd6 d_enp1    t_enp1    test_delay
atd7 d_encross t_encross test_delay
atd8 d_sela1   t_sela1   test_delay
atd9 d_sela0   t_sela0   test_delay
adrive [t_enacq t_enp2 t_enp4 t_enlat t_enp13 t_enp1 t_encross t_sela1 t_sela0]
+ [ea ep2 ep4 el ep13 ep1 ex es1 es0] to_pin

ard1 d_enacq   r_enacq   reference_delay
ard2 d_enp2    r_enp2    reference_delay
ard3 d_enp4    r_enp4    reference_delay
ard4 d_enlat   r_enlat   reference_delay
ard5 d_enp13   r_enp13   reference_delay
ard6 d_enp1    r_enp1    reference_delay
ard7 d_encross r_encross reference_delay
aref [r_enacq r_enp2 r_enp4 r_enlat r_enp13 r_enp1 r_encross]
+ [ra rp2 rp4 rl rp13 rp1 rx] to_pin

Vrefp2 refp_src2 0 pwl(0 {min(lead, 1.3)} {tpin(1.3)} 1.3 {2 * tramp} 1.3)
Rrefp2 refp_src2 vrefp2 10
Crefp2 vrefp2 0 1n
Vrefn2 refn_src2 0 pwl(0 {min(lead, 0.5)} {tpin(0.5)} 0.5 {2 * tramp} 0.5)
Rrefn2 refn_src2 vrefn2 10
Crefn2 vrefn2 0 1n
Vinp2  inp_src2 0 pwl(0 {min(lead, vinp_dc)} {tpin(vinp_dc)} {vinp_dc}
+                     {2 * tramp} {vinp_dc})
Rinp2  inp_src2 vinp2 100
Vinn2  inn_src2 0 pwl(0 {min(lead, vinn_dc)} {tpin(vinn_dc)} {vinn_dc}
+                     {2 * tramp} {vinn_dc})
Rinn2  inn_src2 vinn2 100
Iibias2 0 ibias2 pwl(0 0 {tramp} 10u)
Vclk2  clk_src2 0 pulse(0 {vdd} {tclock} 1n 1n 124n 250n)
Xclk2  clk_src2 0 0 vclkcell vclkcell clk2 sky130_fd_sc_hd__clkbuf_4
Ctbp2  tbp2 0 10p
Ctbn2  tbn2 0 10p

Xcells2 ra rp2 rp4 rl rp13 rp1 rx
+ enacq2 enp2_2 enp4_2 enlat2 enp13_2 enp1_2 encross2 vclkcell enable_cells

XREF vinp2 vinn2 vrefp2 vrefn2 ibias2 clk2
+ enacq2 enp2_2 enp4_2 enlat2 enp13_2 enp1_2 encross2 vssa vssa dp2 dn2 tbp2 tbn2 vdda vssa
+ olan_doubler

.save v(xref.y1p) v(xref.y1n) v(xref.y2p) v(xref.y2n)

.end
