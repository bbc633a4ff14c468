# Drawn stage: first doubling after a long reset

The stage's own bench first read its six doublings straight after the reset that holds OTA2 and parks Cf. On the extracted stage at ss_cold (`signoff sim signoff/mx2.toml mx2_stage --corner ss_cold`) the first pair, the d = 0 inputs of -0.195 and 0.195 V, gave 0.057 % gain error, while the two later pairs gave 0.017 % and 0.018 %. The schematic gave at most 0.0025 % for all three pairs in the same bench.

Only the extracted stage shows it, and only in the doublings that follow the reset, so it comes from a node of the drawn wiring that has not reached its cycle-to-cycle level when the first doubling starts. Which node was not found. In the converter and in mx2_gain every doubling follows acquisition clocks that run the stage's switches, and the converter's codes were right. The bench now runs one doubling of a zero input after the reset and reads only the six after it, which gave 0.019 %, 0.018 % and 0.024 % at tt, ss_cold and ff_hot.
