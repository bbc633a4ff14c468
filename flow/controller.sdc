# ------------------------------------------------------------------
# controller.sdc  timing constraints of the controller
# ------------------------------------------------------------------
set period 250.0

# ---------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------- derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---------------------------------------------------------- drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    [get_ports {rst_n dp dn sel[*]}]

# enable latches of the phase generator and 100 um of wire
set_load 0.02 [get_ports {en_acq en_p2 en_p4 en_lat en_p13 en_p1 en_cross sela[*]}]
# CODE and VALID leave the block for the chip's digital side
set_load 0.05 [get_ports {code[*] valid}]

# ---------------------------------------------------------- inputs
# RSTN is released by board logic on the rising clock.
set_input_delay -clock clk -max 50.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports rst_n]

# DP and DN leave the comparators' SR latches after LATCH, which rises
# after phi1 falls, so they count from the falling clock.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports {dp dn}]
set_input_delay -clock clk -clock_fall -min 2.0  [get_ports {dp dn}]

# SEL is asynchronous and enters a two-register synchronizer: bound
# only the wire to its first register.
set_input_delay -clock clk 0.0 [get_ports {sel[*]}]
set_max_delay 10.0 -from [get_ports {sel[*]}] -ignore_clock_latency
set_false_path -hold -from [get_ports {sel[*]}]

# ---------------------------------------------------------- outputs
# The converter keeps every code with the enables 0.1 to 10 ns after
# their clock edge, which the window below holds at the pins.
set enables_rise [get_ports {en_acq en_p2 en_p4 en_lat en_cross sela[*]}]
set enables_fall [get_ports {en_p13 en_p1}]
set_output_delay -clock clk -max [expr {$period - 10.0}] $enables_rise
set_output_delay -clock clk -min -0.1 $enables_rise
set_output_delay -clock clk -clock_fall -max [expr {$period - 10.0}] $enables_fall
set_output_delay -clock clk -clock_fall -min -0.1 $enables_fall

set_output_delay -clock clk -max 50.0 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0.0  [get_ports {code[*] valid}]
