# Early-phase lead hidden by the latest main turn-off

The phase generator testbench ended the early-phase lead at the latest main-line turn-off of each edge, so a main switch that opened too early was hidden behind the others and the lead row could not fail. The testbench now ends the lead at the earliest main-line turn-off and also measures each sampling switch against its own early switch (MX_RST and CS_IN, SH_RST with SH_IN and SH_LOOP, CF_X and CF_OUT). With the landed 32 um lead resistor, `signoff sim signoff/olan_doubler.toml phasegen` read 1.53 ns at ff_hot with SH_RST to SH_IN the shortest, where the landed measurement had read 1.65 ns. That left 34 ps over the 1.5 ns limit, too little for the crossings outside the sign-off corners. The lead resistors were lengthened to 36 um, and the same command then read 1.71 ns at ff_hot, 2.28 ns at tt and 3.56 ns at ss_cold. A copy of the phase generator with CS_IN gated by phi1 early read -0.17 ns for MX_RST to CS_IN at tt, so the row now catches a main switch that opens with the early phase.
