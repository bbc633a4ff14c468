# Loop bench operating point at the slow cold corner with passives low

The crossing run of ota_loop at ss, -40 C and 1.62 V with resistors and capacitors low (`make crossings`, configuration crossings/olan_doubler.toml) found no operating point by gmin or source stepping, first with the 2 V servo and again after the servo was limited to 0.1 V. ngspice fell back to its transient operating point, and the deck's own checks refused that state (with the 2 V servo, the P2 copies sat at -1.43 V of output differential and the open-loop copies at plus or minus 1.61 V). The transient benches worked at the same crossing, so the fault lay with the DC servo of the loop bench and not with the OTA.

Each servo limited its output with a tanh of gain 5000, so it is linear over only about 0.2 mV of output differential. At 3 mV off target its slope is below 1e-12 of the slope at zero. A Newton iterate that lands there sees no loop at all, and the stepping ends with the outputs railed. Whether the stepping gets through depends on small details of the netlist. With `signoff sim crossings/olan_doubler.toml ota_loop --corner ss_passive_low` on the cells of commit 2757b3e, dynamic gmin, true gmin and source stepping all failed. On the present cells, which add the S/H's crossed loop switches (held open in this bench), the unmodified deck converged by dynamic gmin stepping.

The servo now limits with x/(1+|x|). It has the same slope at zero and the same 0.1 V bound, but its slope falls off only as the inverse square. With it, the cells of 2757b3e converged by dynamic gmin stepping at that crossing. A tanh with gain 500 needed true gmin stepping there, and one with gain 50 failed. On the present cells, the tanh deck also failed every stepping at ff, 125 C and 1.62 V, where the new servo converges by true gmin stepping. At tt, ss_cold and ff_hot, every figure that ota_loop prints was unchanged to the printed digits, except the input offset, which moved by nanovolts. The same was true at ss, -40 C, 1.62 V with passives low and at ff, -40 C, 1.98 V, where both servos converged. `signoff sim crossings/olan_doubler.toml ota_loop` now measures every crossing. The crossing with passives low gives 97.1 dB of loop gain, 63.0 degrees of phase margin and 65.4 degrees of common-mode phase margin.
