# Doubling bench: S/H input offset read from the pins

With the loop reversal, mx2_gain prints the converter's input-referred offset as the S/H input offset less the mean of its two loop-path offsets, plus 2^-9 of the loop offset, so the residual is a few tens of microvolts and its figure is judged at 0.1 LSB (0.16 mV). The S/H input offset was taken as Y1 in P1 less the pin voltage VINP - VINN read 10 ns before the sampling instant. Two runs of the same 8 ss_cold seeds with the pairs in different orders drew the same devices, and their loop-path offsets, read from Y1 and Y2 alone, agreed within 5 uV, but their S/H input offsets differed by up to 0.18 mV. The pin reads scattered by about 0.3 mV around the source level from input to input at the bench's reltol of 2e-4, while Y1 read the same held sample in P1 and P3 within a few microvolts.

The input is now taken from its source level. The source carries no current at the sampling instant, because the S/H has tracked it for two clocks through 100 ohm. With that change the bench's input offset came within 0.002 mV of a run at reltol 1e-5 with a 1 ns step (ss_cold samples 1 and 2: 0.0043 against 0.0023 mV and 0.0212 against 0.0212 mV), and the two orders agreed within 0.004 mV on every seed.
