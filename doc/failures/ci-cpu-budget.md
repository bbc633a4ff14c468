# CI over its CPU budget after the exact-code rows doubled their converter

The CI run of 60cf277 took 144.9 CPU-minutes. The CI run of 034e71e took 157.2, with the same benches and every sign-off row printing the same figure. Both were `.ci/run` in a fresh clone on the same 8-core machine, with nothing else running. The budget is 150. The difference lay mostly in converter_pair (1488 and 1944 s) and mx2_gain (2153 and 2421 s), so the load on the host moves the total by about 8 %. A third CI run, of 29503c9, on the same benches, took 136.5 CPU-minutes. The budget is met in that run, but not with margin.

The cause is the undisturbed copy that the exact-code rows need. A converter_pair run and a plain converter run of the same case at tt, run with `rusage all`, took the same 5.6 thousand timepoints and 26 thousand Newton iterations. The pair spent 70 s loading the device models against 28 s. Its 17 runs cost about as much as 46 plain runs. The d_buffer paths were not the cost: a pair without them took 139 s against 127 s with them, run side by side.

Three attempts to pay for it elsewhere failed. Each was run side by side with the present deck under /usr/bin/time.
1. mx2_gain at reltol 5e-4 in place of 2e-4, at ff_hot with samples 1 and 2 and both input common modes. It took 0.74 times the CPU, but the region gain errors moved by up to 0.0043 % (0.0158 to 0.0115 % in the d = -1 region at 1.0 V of common mode), against the 0.0007 % of the present setting. The worst seed reads 0.0195 % against the 0.02 % design target, so the setting stays.
2. mx2_gain with a 10 ns largest step in place of 5 ns. It took 0.98 times the CPU and moved the region gain errors by up to 0.0015 %.
3. Device bypass (option bypass=1) in the converter deck at tt. It took 0.75 times the time, but the mid-scale code read 521 in place of 520 and the held input moved by 0.77 mV. Gear integration took 1.6 times as long, and abstol of 1e-10 or 1e-9 left the iteration count unchanged.

Not tried: reusing the loop bench's operating point across its seven AC sweeps. Each sweep solves the operating point again, with gmin stepping at ss_cold (224 s for that run in the second CI run). This is the next place to look, worth up to about 6 CPU-minutes.

A fourth CI run, of dd5e22d, took 151.4 CPU-minutes, after the phase generator and converter benches began to clock CLK through a sky130_fd_sc_hd__clkbuf_4 (the note on the clock pin). The mid-scale converter deck at tt with the cell and the same deck with the former 50 ohm source, run in turn three times each, took 1.03 times the CPU time with the cell (median; 1.005 to 1.23 pair by pair) and 4208 against 4215 timepoints. The cell thus adds about 1.5 CPU-minutes over the converter's 47 runs, and the rest of the rise over 29503c9 lies within the spread of the three earlier runs. A fifth CI run, of a9d1c36, whose decks differ from those of dd5e22d only in a comment, printed every figure the same and took 174.3 CPU-minutes. Bench by bench it took 0.98 to 1.35 times as long, with the unchanged ota_loop and mx2_gain at 1.28 and 1.23, so the load on the host moved that run.

A sixth CI run, of 81b27bc, took 177.3 CPU-minutes, after the phase generator, converter and converter-pair benches began to drive the enables through the cells that the routed controller places on them and each enable latch gained a two-inverter write buffer (the note on the enable latches not written by the controller's output cells). The decks of 81b27bc and of d2a4a13, started together at tt under /usr/bin/time, took 1.34 times the user CPU time for `phasegen`, 1.13 times for the `converter` runs at vin = 13.281 mV and 1.10 times for the `converter_pair` runs at a controller delay of 10 ns. In the CI run those benches took 1.43, 1.22 and 1.41 times as long as in that of dd5e22d, and the unchanged ota_startup 1.20 times, so load again took part of the total.

A seventh CI run, of 642f86e, whose decks are those of 81b27bc, printed every figure the same and took 146.7 CPU-minutes, its bench table summing to 8326 s against 10115 s, so the same decks have now taken 146.7 and 177.3 CPU-minutes.

An eighth CI run, of 3521557, whose decks differ from those of 642f86e only in that the converter pair takes its enable cells from the same subcircuit as the converter, printed every figure the same and took 158.8 CPU-minutes, with a bench table of 9044 s.
