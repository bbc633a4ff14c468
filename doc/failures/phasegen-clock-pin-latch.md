# Clock pin latched by the phase generator's own inverters

The phase generator buffered CLK through two inverters and named the second one's output clk. SPICE node names are case-blind, so that output was the CLK pin itself, and the two inverters formed a static latch on the pin that every driver had to overpower at each edge. The early phi2 gate also read the pin directly. The benches drove CLK from an ideal pulse through 50 ohm, which overpowers the latch, so no run showed it.

With CLK driven by a sky130_fd_sc_hd__clkbuf_4 on the VDDA level, the cell that the controller's constraints name as the driver of its clock, the phase generator bench on the unmended netlist read a CLK swing at mid-phase of 28.8 % of the supply at ss_cold, with no phase edges, 378 wrong switch-line states and 16 decode errors. At tt and ff_hot the cell won and the swing read 100.0 %. The whole converter at ss_cold with the same clock gave no VALID at mid-scale (`signoff sim signoff/olan_doubler.toml converter --corner ss_cold --samples 0 --at vin=0.013281` on the unmended cell).

The buffered clock is now an inner node (clock), and the early phi2 gate reads it. The phase generator bench and both converter decks clock CLK through a clkbuf_4, and the row `phase_clock_cell` holds the swing at 90 % of the supply or more. On the mended netlist the swing read 100 % at tt, ss_cold and ff_hot, the non-overlap 4.31, 6.53 and 3.30 ns and the early-phase lead 2.28, 3.56 and 1.72 ns, with no logic, decode or pulse error, and every converter row at ss_cold converted to its ideal code (`signoff sim` of the phasegen and converter benches on the working tree).

The mend also moved the multiply-by-two gain error under mismatch at ff_hot, from 0.0173 to 0.0195 % over the 8 seeds in the CI run of 60cf277 to 0.0165 to 0.0177 % in that of dd5e22d. Run side by side with samples 1 and 2, whose offsets agreed within 4 uV, the d = 0 region read 0.0174 and 0.0172 % against 0.0182 and 0.0195 % before, while on nominal devices the worst region moved by at most 0.0003 %. The cause was not run down.
