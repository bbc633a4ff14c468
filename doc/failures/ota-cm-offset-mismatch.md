# Output common-mode offset under mismatch

With mismatch (signoff sim ota_startup at tt, 8 samples of two instances each), the settled output common mode lay on average 8 mV and with a spread of 13 mV (one sigma) from VCMO, and 8 of the 16 instances ended more than 10 mV away. A version with four times the area in the CMFB mirror, the CMFB pairs and the quarter-scale replica cut the spread to 8 mV, but dropped the common-mode margin at ff_hot to 48.6 degrees.

The contributors were then taken one at a time. A scratch deck held the OTA in unity feedback with its inputs at 0.6 V and stepped a voltage source in series with each gate by that device's threshold sigma from the kit's mismatch coefficients, one device at a time, and read the change of the output common mode and of the input offset from the operating point. The root-sum-square, 11.4 mV at tt, agreed with the spread of the sampled runs. The CMFB mirror input (pfet_01v8 w=6 l=0.5) gave 7.1 mV, the sink reference of the replica 4.3 mV, the replica's two PMOS sources 2.6 mV each, the top sources 2.5 mV each, the four CMFB pair devices 2.2 to 2.3 mV each, and the CMFB tail reference 2.2 and 1.9 mV. Every one of them is a current error divided by the transconductance from the output common mode to the first-stage outputs. That transconductance is bounded by the common-mode crossover, so the fix is in the current sources themselves.

The NMOS bias units are now longer (w=3.2 l=3), the replica is full scale with its cascode at the main cascode's current density, the CMFB tail reference is doubled, the mirror and the top sources are w=12 l=1, the CMFB pairs are w=4 l=1.4 and their degeneration is about 1 kohm. The replica cascode had run at half the current density of the main cascodes, which left the replica sink 40 mV higher in drain voltage and the common mode 5.7 mV low at ff_hot; matched, it is 2.5 mV low. The same scratch deck now gives a spread of 4.5 mV at tt, 5.0 mV at ss_cold and 4.3 mV at ff_hot, above the 4 mV aim. Larger CMFB pairs (w=8 l=2.8), a mirror at w=18 l=1.5 and longer PMOS units gave 3.0 to 3.8 mV, but needed a 1.1 pF Cc for the common-mode margin and slowed the start-up and the P2 settling, as the notes on the bias node and on the compensation record.
