# Common-mode margin lost to the CMFB sense divider

Enlarging the CMFB pairs from w=2 l=0.7 to w=4 l=1.4 against mismatch cut the common-mode phase margin at ff_hot to 53.9 degrees in the P4 network (ota_loop, ff_hot), and w=8 l=2.8 later cut it to 52.9 degrees. Each sense node is fed from its output through 540 kohm in parallel with a 30 fF capacitor, and the gate capacitance of the pair hangs from it. That forms a pole and zero near 4 and 10 MHz, right under the common-mode crossover. The sense capacitors now hold their ratio at about 200 fF and 1.65 pF (w=9.6 and w=27.4), so the pair's gate capacitance takes a small share, and the same run gives 56.0 degrees with the larger pairs and the larger mirror.
