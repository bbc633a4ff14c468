# CMFB mirror node pushed into the pair's triode region

A first attempt at a more precise CMFB mirror used pfet_01v8 w=8 l=2 for the mirror input and the top sources. At ss, -40 C and 1.62 V that device needs 1.38 V of gate-source voltage at 10 uA, so the mirror node fell to 0.24 V, only 0.04 V above the sources of the CMFB pairs. The pairs went into triode, the common-mode loop lost most of its gain, and the nominal output common mode sat 15 mV above VCMO with a mismatch spread of 22.6 mV in the scratch sensitivity deck. The mirror devices keep a width-to-length ratio of at least 12 (now w=12 l=1), which holds the node near 0.36 V there.
