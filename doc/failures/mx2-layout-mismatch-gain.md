# Drawn doubler: gain error under mismatch with the resized OTA

With the OTA drawn at its mismatch sizes, `signoff sim signoff/olan_doubler.toml mx2_gain --corner ss_cold --samples 8` on the extracted stage gave a gain error of 0.0215 to 0.0919 %, with three of the eight samples over the specification's 0.04 %. All three misses are in the d = +1 pair, which reaches 0.95 Vref. The same command with `--schematic` gave 0.0136 to 0.0440 %, with two samples over, so the schematic misses the row too. The extracted stage draws each finger and each m copy as a device of its own with its own mismatch, and its loop offset spread less (5.9 mV sigma against 12.1 mV), but the d = +1 pair spread more.

Without mismatch the extracted stage gave 0.0227 % at ss_cold, 0.0171 % at tt and 0.0242 % at ff_hot, above the design target of 0.02 %, against 0.0112 % for the schematic at ss_cold. The couplings of XN, XP, FA and FB to other signal nets are the same 6.0 fF as in the drawing before the resize. In a copy of the ss_cold extracted deck, removing all 6.0 fF gave 0.0073 %, while removing only the 2.7 fF to the switch lines changed nothing. The remaining 3.2 fF, to the Cs and Cf bottom plates, VCMI and between the Cf top plates and the summing nodes, carries the extracted stage's excess. Neither miss is mended yet.
