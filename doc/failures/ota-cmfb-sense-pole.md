# Common-mode margin lost to the CMFB sense divider

Enlarging the CMFB pairs from w=2 l=0.7 to w=4 l=1.4 against mismatch cut the common-mode phase margin at ff_hot to 53.9 degrees in the P4 network (ota_loop, ff_hot), and w=8 l=2.8 later cut it to 52.9 degrees. Each sense node is fed from its output through 540 kohm in parallel with a 30 fF capacitor, and the gate capacitance of the pair hangs from it. That forms a pole and zero near 4 and 10 MHz, right under the common-mode crossover. With the sense capacitors at about 100 fF and 830 fF the same run gave 70.1 degrees for the w=4 l=1.4 pairs. They now hold their ratio at about 200 fF and 1.65 pF (w=9.6 and w=27.4), so the pair's gate capacitance takes a small share. That gave 56.0 degrees with w=8 l=2.8 pairs and a w=18 l=1.5 mirror, both runs with a 1.1 pF Cc. With Cc back at 0.6 pF, the w=4 l=1.4 pairs and a w=12 l=1 mirror give 55.7 degrees.
