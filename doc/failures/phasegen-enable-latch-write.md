# Enable latches not written by the controller's output cells

Each enable latch of the phase generator was written by overpowering an always-on keeper (W=0.42 L=1) through its 0.84 um transmission gate. The routed controller drives en_acq, en_p2, en_p4, en_lat, en_p1 and en_cross through sky130_fd_sc_hd__clkdlybuf4s15_1 cells and ties en_p13 high with a sky130_fd_sc_hd__conb_1 (build/flow/results of `make flow` on the present RTL and constraints, read from 6_final.v). At ss_cold a drive-1 cell could not lift the storage node past its inverter's threshold against the keeper, so the latch kept its old state. The benches drove every enable from an ideal source through 1 kohm, which is stronger than the cells at ss_cold, so no run showed it.

With the pins driven by those cells, the phase generator bench on the unmended netlist gave a worst latched-enable level of 0.0 % of the supply toward its wanted rail at ss_cold, with no phase gaps found, 230 wrong switch-line states and 16 decode errors. At tt and ff_hot it read 99.96 and 99.92 % (`signoff sim signoff/olan_doubler.toml phasegen --corner C --samples 0` for each corner on the working tree before the mend).

The keeper is now clocked. A series nfet gated by GB and a series pfet gated by G open the feedback while the latch is transparent, so the input only charges the storage node. The enables are still latched in the other phase. The phase generator bench and both converter decks drive the enables through clkdlybuf4s15_1 cells, and the bench ties ENP13 to a conb_1 as the routed netlist does. The converter decks give en_p13 a delay cell as well, so that it follows the controller's logic. The row `phase_enable_cells` holds the latched enables at 90 % of the supply or more.

On the mended netlist the latched-enable level read 99.999, 99.9998 and 99.975 % at tt, ss_cold and ff_hot, the non-overlap 4.32, 6.54 and 3.31 ns and the early-phase lead 2.30, 3.60 and 1.73 ns, with no logic, decode or pulse error (the same command on the working tree with the bench's final solver settings). The final bench on the unmended netlist read 0.0 % at ss_cold, with 230 logic and 16 decode errors. The whole converter at ss_cold, with every enable from a delay cell, converted -0.599219, 0.013281 and 0.700781 V to 128, 520 and 960, the ideal codes (`make convert CORNER=ss_cold`). The note on the latch flip in the phase generator bench gives the solver setting that these runs needed.
