OLAN-doubler whole converter, one DC input from power-up
* ------------------------------------------------------------------
* converter.sp  whole converter with the controller in d_cosim
* ------------------------------------------------------------------
.include $ROOT/benches/converter.inc

.param reference = 0

.param cosim_delay = {ctl_delay}
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller.vvp"] delay={cosim_delay}
aread [clk rstn dp dn sel1 sel0] [d_clk d_rstn d_dp d_dn d_sel1 d_sel0] to_logic

* controller outputs
adrive [d_enacq d_enp2 d_enp4 d_enlat d_enp13 d_enp1 d_encross d_sela1 d_sela0]
+ [ea ep2 ep4 el ep13 ep1 ex es1 es0] to_pin

.end
