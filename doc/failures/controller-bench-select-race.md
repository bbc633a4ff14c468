# Controller bench SEL steps on its own check instants

The controller bench steps SEL at times unrelated to the clock and checks SELA in the middle of each high phase, 62.5 ns after the rising edge. The SEL steps were first placed on a half-nanosecond grid, which also holds every check instant. One step fell exactly on a check at 2501.9375 us, the check read the new SEL against the old SELA, and the bench reported one failure on a sound controller (`python3 benches/controller_sim.py failures controller_bench ...` against a scratch copy of the model's files). The steps now fall on a quarter-nanosecond grid that misses every clock edge and check instant, and the same run reported no failure.
