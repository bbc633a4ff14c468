# Converter offset from both OTAs' input offsets

With the doubling pairs moved to the region edges, `signoff sim signoff/olan_doubler.toml mx2_gain --corner ss_cold --at sel_residue=0` over its 8 samples printed an S/H offset of -4.5 to 6.5 mV (sigma 3.7 mV) and a loop offset of -41 to 39 mV per doubling (sigma 24 mV). The converter's input-referred offset, twice the S/H offset plus the loop offset, came to 3.2 to 29 LSB, against the project's bound of 4 LSB.

Neither stage stores its OTA's offset. The S/H resets its summing node to VCMI and then holds with the summing node at VCMI plus the offset, so Y1 carries the offset once. In the doubler the summing node is reset to VCMI in P1 and P3 and sits at VCMI plus the offset in P2 and P4, and the charge balance of the four phases gives Y2 = 2 V - d Vref + (2 + (Cf + 2 Cp) / Cs) Vos, about three times the OTA2 offset in every doubling. Each cycle passes through the S/H once more, so the S/H offset enters twice.

The offset is a converter offset, not a linearity error, and the redundancy absorbs it in every decision. The OTA's input offset is lowered by sizing. Storing it during reset would need the summing node at the output common mode, which the input pair cannot take at 1.62 V and -40 C, or a level-shifting capacitor in each loop.

Sizing halved the OTA's input offset, which was not enough, and offset storage on level-shifting capacitors met the bound only in a trial on copies of the cells. The fix is the loop reversal. The S/H samples the first residue crossed and every later one straight, and the controller subtracts every decision after the first, so each offset enters the first cycle with one sign and every later cycle with the other. In the CI run of 9dbdc65 the input-referred offset read 0.001 to 0.019 LSB over the 24 samples, and the whole converter converted mid-scale exactly in all 8 runs with mismatch at ss_cold and ff_hot.
