# Enable latches not written by the controller's output cells

Each enable latch of the phase generator is written by overpowering an always-on keeper (W=0.42 L=1) through its 0.84 um transmission gate, and the gate was driven straight from the enable pin. The routed controller drives en_acq, en_p2, en_p4, en_lat, en_p1 and en_cross through sky130_fd_sc_hd__clkdlybuf4s15_1 cells and ties en_p13 high with a sky130_fd_sc_hd__conb_1 (6_final.v of `make flow` on the present RTL and constraints). At ss_cold a drive-1 cell could not lift the storage node past its inverter's threshold against the keeper, so the latch kept its old state. The benches drove every enable from an ideal source through 1 kohm, which is stronger than the cells at ss_cold, so no run showed it.

With the pins driven by those cells, the phase generator bench on the unmended netlist gave a worst latched-enable level of 0.0 % of the supply toward its wanted rail at ss_cold, with no phase gaps found, 230 wrong switch-line states and 16 decode errors. At tt and ff_hot it read 99.96 and 99.92 % (`signoff sim signoff/olan_doubler.toml phasegen --corner C --samples 0` for each corner).

The first mend clocked the keeper, with a series nfet gated by GB and a series pfet gated by G, so that the feedback opened while the latch was transparent. The drive-1 cells then wrote it at every corner, but in the long steps of the benches a latch flipped to its new input before its phase opened: in the phase generator bench the non-overlap read 3.38 ns at tt and 1.28 ns at ff, 125 C, 1.98 V with passives high, against 4.32 and 5.74 ns at reltol 1e-4 and a 0.1 ns step. The step control bounds a node's charge error by chgtol, 10 fC by default, which is more than the whole charge swing of the few-femtofarad storage node. A chgtol of 0.1 fC removed the flips but doubled the run time of each deck with the phase generator, and the model's residue deck, left at its settings, broke at ss_cold with mismatch in a CI run (loop offset -236 mV in sample 3, against -12 mV before).

The latch is now as before, with a buffer of two inverters inside the cell between the pin and the transmission gate. The pin sees one minimum gate, and the second inverter (W=1/2.4) overpowers the keeper at ss_cold. The enables are still latched in the other phase. The phase generator bench and both converter decks drive the enables through clkdlybuf4s15_1 cells, and the bench ties ENP13 to a conb_1 as the routed netlist does. The converter decks give en_p13 a delay cell as well, so that it follows the controller's logic. The row `phase_enable_cells` holds the latched enables at 90 % of the supply or more. At the default solver settings, the residue deck of ss_cold samples 1, 3 and 5 gave every residue within 0.07 mV of the CI run before the change.

A side run outside CI, `signoff sim signoff/olan_doubler.toml converter_pair --corner tt --at ctl_delay=10e-9` on the files of d2a4a13 (enables from ideal sources through 1 kohm, latch without the buffer), read an input shift of 18.65 mV against the row's 0.15 mV, with every code exact; the same command on the decks of 81b27bc read at most 0.044 mV. CI runs the 10 ns delay at ff_hot only. The cause in the older netlist was not traced.
