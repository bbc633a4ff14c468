# Comparator testbench with a relaxed reltol

To cut the run time of the comparator testbench, the threshold ramp was shortened and the transient was given reltol 1e-3, KLU and a step left to the simulator. `signoff sim signoff/olan_doubler.toml comparator --corner tt --samples 2` then gave thresholds of 243 and 253 mV for the positive comparator and -161 and -147 mV for the negative one, against 199 and -199 mV from the landed testbench on the same samples, so the threshold row failed by up to 53 mV. Runs of the same deck that changed one setting at a time showed that reltol alone did it: with reltol 1e-4 and the free step, the thresholds read 199.0 and -199.0 mV again. At 1e-3 the Newton tolerance on the latch nodes is about 1 mV, comparable to the imbalance that a few millivolts of input leaves on them, so the StrongARM resolved on numerical error. The testbench keeps the configuration's reltol of 1e-4 and gains its speed from the shorter ramp and the free step.
