# Doubling bench gain error from a step the converter never makes

With the resized OTA and the redrawn stage, `signoff sim signoff/olan_doubler.toml mx2_gain --corner ss_cold` over its 8 samples gave 0.0215 % to 0.0919 % on the extracted stage, three samples over the limit and every miss in the d = +1 pair. The schematic gave 0.0136 % to 0.044 %.

The bench gave each input a single acquisition clock. In its phi1 the S/H still held the previous residue, so Cs took that residue and then met the new input in P1, a step of up to 1.6 V differential. In the converter Cs follows the held input through every phi1 of acquisition, and in later cycles its bottom plate leaves P4 at the residue that the S/H then holds, so P1 never starts with a step. A trial deck with two acquisition clocks per input and two warm-up inputs, on the same OTA and test bus, gave 0.0007 % to 0.0022 % at ss_cold on the schematic.

Each input now takes two acquisition clocks. The same 8 samples of the extracted stage at ss_cold then gave 0.018 % to 0.030 %. The bench starts its first input at 0.8 us and runs at reltol 1e-4 with KLU to hold its cost.
