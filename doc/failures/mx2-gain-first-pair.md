# Doubling bench: first pair read before the stage settled

The mx2_gain transient started its phase clock at 0.8 us, 0.3 us after the supply ramp, and took its first pair from a P1 at 1.3 us. Until the clock started no switch line was on, so the summing nodes of both stages and the Cf top plates floated through the ramp, about 0.2 V below VCMI in most seeds, and the first clock edges threw the Cf top plates about 0.1 V above it. The summing-node reset and CF_X switches are single 1 um nfet_01v8_lvt devices with little gate drive at ss_cold and 1.62 V, so the plates came back over several clocks (2 mV off at 1.2 us), and the reset current through the mismatched on-resistance of the two sides was still flowing at the end of the first P1. It left up to 83 uV on X2 and moved the first input's loop offset by -184 to +81 uV against the same input 6 us later. The first pair read that as a gain error of 0.0025 to 0.0234 % at ss_cold, where every later pair read 0.0151 to 0.0201 % (scratch copy of the deck running its six inputs twice, 8 seeds at ss_cold). The later inputs' loop offsets agreed with their repeats within 12 uV.

With the stage held in acquisition from the start of the clock, the slowest settling left is the reference ladder. Its taps, and the output common mode of both OTAs that follows VCMO, settle with a time constant of 0.24 to 0.26 us at ss_cold over the 8 seeds (scratch copy saving the taps and the CMFB midpoints). The OTA bias nodes settle within about 1.5 us. The test-bus pins, 10 pF behind 400 kohm, settle with about 4.3 us and still move at the end of the run, but while they rose by 160 to 560 mV between the two passes above, the loop offsets of the repeated inputs did not move beyond 12 uV.

The bench now starts the clock at 0.55 us, after the ramp, with ENACQ, ENP1 and ENP13 high from the ramp as under the controller's reset. The first input is acquired at 2.8 us, when the taps and both output common modes are within 15 uV of their level, and its P1 comes at 3.3 us, within 2 uV. ENACQ and ENP1 are each one PWL source with a repeat. The first version added a held level in series with the pulse train, and ngspice then took about 20 Newton iterations a time point, ran three to four times as long and scattered the gain error by several thousandths of a percent.

The following table gives each pair's gain error in % at ss_cold in two orders, from `signoff sim signoff/olan_doubler.toml mx2_gain --corner ss_cold --samples 8` and a scratch copy of the same deck with the pairs in the order d = 0, d = -1, d = +1 and each input's P4 crossed or straight as before. Both runs drew the same devices, since every S/H and loop offset agreed within 5 uV.

| Sample | d = +1, place 1 | d = +1, place 3 | d = 0, place 2 | d = 0, place 1 | d = -1, place 3 | d = -1, place 2 |
|---|---|---|---|---|---|---|
| 1 | 0.0163 | 0.0169 | 0.0156 | 0.0169 | 0.0159 | 0.0159 |
| 2 | 0.0151 | 0.0162 | 0.0170 | 0.0167 | 0.0154 | 0.0155 |
| 3 | 0.0172 | 0.0174 | 0.0184 | 0.0184 | 0.0166 | 0.0157 |
| 4 | 0.0153 | 0.0157 | 0.0162 | 0.0168 | 0.0168 | 0.0158 |
| 5 | 0.0172 | 0.0175 | 0.0167 | 0.0171 | 0.0164 | 0.0165 |
| 6 | 0.0176 | 0.0183 | 0.0179 | 0.0186 | 0.0174 | 0.0170 |
| 7 | 0.0175 | 0.0179 | 0.0191 | 0.0178 | 0.0182 | 0.0172 |
| 8 | 0.0177 | 0.0176 | 0.0193 | 0.0181 | 0.0157 | 0.0157 |

The two orders differ by at most 0.0013 %, which is the reading scatter of the bench's reltol of 2e-4. With reltol 1e-5 and a 1 ns step, samples 1 and 2 gave 0.01638 and 0.01512 % for d = +1, 0.01623 and 0.01731 % for d = 0 and 0.01530 and 0.01520 % for d = -1 in the bench's order, and the reordered copy matched every one within 0.0002 %. Before the change the first pair alone spread over 0.0027 to 0.0242 % at ss_cold on the same seeds. The same two orders at tt differed by at most 0.0016 %; the highest pair there, d = +1 of sample 8, read 0.0202 % first and 0.0197 % third.

The later start costs run time. Started together under /usr/bin/time, the deck before the change and the new one took 59.3 and 78.5 s on ss_cold sample 1 and 75.5 and 85.2 s on tt sample 1, so a run is 1.13 to 1.32 times as long.
