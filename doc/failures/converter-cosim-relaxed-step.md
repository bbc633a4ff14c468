# Controller co-simulation with a relaxed step

With reltol relaxed to 5e-3, KLU and the step left to the simulator, every converter run met its rows except the mid-scale case with the controller's outputs 0.1 ns after the clock edge at ff_hot. In `signoff sim signoff/olan_doubler.toml converter` that run printed the right code but logged twelve "time reversal in Icarus Shim VPI" errors after "XSPICE time is behind vtime" at the first P1 and later edges, so the run was void. The analog solver had rejected a step and fell back up to 0.09 ns, behind the controller's last event, which d_cosim cannot rewind. The same deck with reltol 1e-3 ran clean once, and with a 2 ns step limit at 5e-3 it still failed. A controller delay under 1 ns now runs with the configuration's reltol of 1e-4 and the 2 ns step limit of the landed testbench, which gave code 520 without an error at ff_hot in 169 s. The runs at 2 and 10 ns keep the relaxed settings.
