# Loop bench operating point at the slow cold corner with passives low

The crossing run of ota_loop at ss, -40 C and 1.62 V with resistors and capacitors low (`make crossings`, configuration crossings/olan_doubler.toml) found no operating point by gmin or source stepping. ngspice fell back to its transient operating point, and the deck's own checks then refused the state: the P2 copies sat at -1.43 V of output differential and the four copies that hold A0 at set output levels at plus or minus 1.61 V. A second scratch run of the same deck with itl1 = 1000 and 200 gmin and source steps converged, but to the same railed state, with 7.9 mV of apparent input offset in the P2 copy on nominal devices. At the same crossing the transient benches work (mx2_gain 0.0227 %, converter code 520, start-up 0.616 us), so the railed solution belongs to the DC servo of the loop bench rather than to the OTA. It is not mended; the crossing stays listed as not measured.

With the loop bench's servo limited to 0.1 V (the note on the loop bench settling railed at the CI corners), which mended ss_cold and ff_hot, a scratch run at this crossing again failed gmin and source stepping. It was stopped in ngspice's transient operating point after about 7 minutes, to leave the machine to the CI run, so the crossing is still not measured.
