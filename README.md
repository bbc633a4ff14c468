# OLAN-doubler

OLAN-doubler is a 10-bit cyclic ADC for the multiplexed sensor channel of an industrial controller, built on SKY130 with 1.8 V devices. It converts at 62.5 kS/s from a 4 MHz bench clock, one conversion taking 64 clocks. Each cycle resolves 1.5 bits, and every multiply-by-two uses the ratio-independent four-phase sequence, so the gain of the loop rests on charge conservation and not on a capacitor ratio. The circuit is fully differential, samples on the bottom plate everywhere, and needs no trim. The multiply-by-two stage is drawn in Magic, and every bench that uses it simulates its extracted netlist.

## 1 Block diagram

A sample-and-hold (S/H) holds the input, the doubler (MX2) forms the residue 2V - d Vref, and two comparators at plus and minus Vref/4 give the decision d of each cycle. The residue returns to the S/H for the next cycle.

```
 VINP/VINN ──► SHA (OTA1, Ch) ──Y1──► MX2 (OTA2, Cs, Cf) ──Y2──┐
                  ▲              │                              │
                  └──────────────┼────────── residue ───────────┘
                                 ├──► CMP+ (+Vref/4) ──DP──┐
                                 └──► CMP- (-Vref/4) ──DN──┼──► controller ──► CODE[9:0], VALID
 CLK ──► PHASEGEN ◄── enables ◄────────────────────────────┘
           └── switch lines, LATCH ──► SHA, MX2, comparators
 BIAS: IBIAS 10 uA ──► mirrors; VREFP/VREFN ladder ──► VCMI 0.6 V, VCMO 0.9 V, VTHP/VTHN
 TESTBUS: SEL[1:0] ──► transmission gates, 400 kohm ──► TBP/TBN
```

## 2 Results

Every figure below names its source. "Extracted" means the drawn MX2 stage (OTA2, its switches, Cs and Cf) as extracted by Magic with capacitance, inside a bench whose other blocks are transistor-level schematics with estimated wire loads. "Schematic" means transistor-level SPICE of every block, and "model" the real-number model of section 7, whose parameters come from transistor runs (with the extracted stage) at the same corner and seed. Unless a row says otherwise, the figures come from the CI run of 81b27bc on 2026-12-23, `.ci/run` in a fresh clone with the stock ngspice on 8 cores, which ran `signoff run` on both configurations and ended SIGNOFF PASS for the drawn stage (`signoff/mx2.toml`) and SIGNOFF OPEN for the converter (`signoff/olan_doubler.toml`), whose failing items all stand in `signoff/pending`. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 125 C, 1.98 V, resistors and capacitors low). Rows with samples use 8 fixed mismatch seeds at each corner. The sign-off's own table calls every converter row "on the schematic", because the other blocks of each bench are not drawn, also where the bench holds the extracted stage. The datasheet (doc/datasheet.md) gives the same figures as minimum, typical and maximum.

The rows of the specification are listed in the following table. Margin is the distance of the worst value from the limit.

| Row | Limit | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| Multiply-by-two gain error | at most 0.04 % | 0.01862 % | ff_hot sample 6 | 0.02138 % | extracted | met |
| OTA DC loop gain | at least 80 dB | 90.29 dB | ff_hot | 10.29 dB | extracted | met |
| Comparator threshold error | at most 40 mV | 11.01 mV | ff_hot sample 7 | 28.99 mV | schematic | met |
| Codes for three DC inputs, every corner | at most 2 LSB | 0 LSB | every run | 2 LSB | extracted | met |
| Codes at the typical corner | at most 2 LSB | 0 LSB | every run | 2 LSB | extracted | met |
| Analog power at typical | at most 3 mW | 1.694 mW | tt | 1.306 mW | extracted | met |
| DNL with 8 seeds | at most 0.9 LSB | 0.55 LSB | ff_hot sample 4 | 0.35 LSB | model | met |
| Missing codes with 8 seeds | at most 0 | 0 | every run | 0 | model | met |
| INL | at most 1 LSB | 0.3662 LSB | ff_hot | 0.6338 LSB | model | met |
| Model residue against the transistors | at most 1 mV | 0.2179 mV | ss_cold | 0.7821 mV | model and extracted | met |
| Controller bench failures | at most 0 | 0 | no corner | 0 | model | met |
| Unknown outputs after reset | at most 0 | 0 | no corner | 0 | gate netlist and RTL | met |
| Controller setup slack | at least 0 ns | 6.727 ns | flow corners | 6.727 ns | routed | met |
| Controller hold slack | at least 0 ns | 0.199 ns | flow corners | 0.199 ns | routed | met |
| Controller routing violations | at most 0 | 0 | | 0 | routed | met |
| SNDR near Nyquist (stretch) | at least 57 dB | 58.07 dB | ff_hot | 1.07 dB | model | met (stretch) |
| Input noise, an estimate from .noise (stretch) | at most 0.3 LSB | 0.3432 LSB | ff_hot | -0.0432 LSB | extracted | missed (stretch) |

The model rows with samples also print INL and the residue error for each seed. Over the 24 seeds the INL reached 0.567 LSB (ff_hot sample 1) and the residue error 0.617 mV (ss_cold sample 7), against the rows' nominal figures above.

Stability, start-up and the project's own rows are listed in the following table.

| Row | Limit | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| OTA differential phase margin | at least 60 deg | 70.56 deg | ss_cold | 10.56 deg | extracted | met |
| OTA common-mode phase margin | at least 50 deg | 54.59 deg | ff_hot | 4.59 deg | extracted | met |
| OTA start-up, nominal | at most 2 us | 0.5880 us | ss_cold | 1.412 us | extracted | met |
| OTA start-up with 8 seeds | at most 2 us | 0.6132 us | ss_cold sample 2 | 1.387 us | extracted | met |
| OTA output common mode with 8 seeds | at most 10 mV | 10.73 mV | ss_cold sample 6 | -0.73 mV | extracted | open: also 10.35 mV at ss_cold sample 5 |
| Converter input-referred offset with 8 seeds | at most 4 LSB | 0.02077 LSB | ss_cold sample 3 | 3.979 LSB | extracted | met |
| Mid-scale code with 4 seeds, ss_cold and ff_hot | at most 2 LSB | 0 LSB | every run | 2 LSB | extracted | met |
| Inputs 0.1 V beyond full scale | at most 0 LSB | 0 LSB | every run | 0 LSB | extracted | met |
| Comparator decisions at rail-level inputs | at most 0 | 0 | every run | 0 | schematic | met |
| Mid-scale code, controller delay 0.1 and 10 ns | at most 0 LSB | 0 LSB | ff_hot, both delays | 0 LSB | extracted | met |
| Mid-scale code, SEL stepped to 01, 10, 11 | at most 0 LSB | 0 LSB | tt, 15 steps | 0 LSB | extracted | met |
| Mid-scale code, residue on the bus into 10 pF | at most 0 LSB | 0 LSB | tt | 0 LSB | extracted | met |
| Held input and residues against an undisturbed copy, controller delay 0.1 and 10 ns | at most 0.15 mV | 0.002717 mV | ff_hot, 10 ns | 0.1473 mV | extracted | met |
| The same, SEL stepped to 01, 10, 11 | at most 0.15 mV | 0.04315 mV | tt, to 11 at 0.8 us | 0.1069 mV | extracted | met |
| The same, residue on the bus into 10 pF | at most 0.15 mV | 0.004970 mV | tt | 0.1450 mV | extracted | met |
| Y2 outside the doublings, highest | at most 1.35 V | 0.9502 V | ss_cold vin=0.700781 | 0.3998 V | extracted | met |
| Y2 outside the doublings, lowest | at least 0.45 V | 0.8562 V | ss_cold vin=0.700781 | 0.4062 V | extracted | met |
| Ramp current into VREFP | at most 1 mA | 0.01932 mA | ff_hot vin=0.013281 | 0.9807 mA | extracted | met |
| Ramp current into VINP | at most 1 mA | 0.0008943 mA | ff_hot vin=0.700781 | 0.9991 mA | extracted | met |
| Ramp current into VREFP, pins leading VDDA by 0.3 V | at most 1 mA | 0.06022 mA | ff_hot | 0.9398 mA | extracted | met |
| Ramp current into VINP, pins leading VDDA by 0.3 V | at most 1 mA | 0.01688 mA | ff_hot | 0.9831 mA | extracted | met |
| Codes at input common mode 0.8 and 1.0 V, three inputs | at most 2 LSB | 0 LSB | ss_cold, every run | 2 LSB | extracted | met |
| Gain error at input common mode 0.8 and 1.0 V | at most 0.04 % | 0.01445 % | ss_cold, 1.0 V | 0.02555 % | extracted | met |
| Input-referred offset at input common mode 0.8 and 1.0 V | at most 4 LSB | 0.002432 LSB | ss_cold, 0.8 V | 3.998 LSB | extracted | met |
| Phase non-overlap | at least 3 ns | 3.301 ns | ff_hot | 0.301 ns | schematic | met |
| Early-phase lead | at least 1.5 ns | 1.722 ns | ff_hot | 0.222 ns | schematic | met |
| Switch-line pulses shorter than a phase | at most 0 | 0 | every run | 0 | schematic | met |
| Reference decode errors | at most 0 | 0 | every run | 0 | schematic | met |
| Switch-line logic errors | at most 0 | 0 | every run | 0 | schematic | met |
| CLK pin swing at mid-phase, driven by a sky130_fd_sc_hd__clkbuf_4 | at least 90 % | 100 % | every run | 10 % | schematic | met |
| Latched enables at mid-phase, pins driven by the routed controller's cells | at least 90 % | 99.93 % | ff_hot | 9.93 % | schematic | met |
| Drawn stage alone on bench phases, gain error (signoff/mx2.toml) | at most 0.04 % | 0.01945 % | ff_hot | 0.02055 % | extracted | met |

The four planted faults were each caught in that run: the CF_X line on the main phase by the early-phase lead, the tenth decision taken one edge early by the controller bench, the S/H's OTA on the VCMI tap by the model's residue agreement (1.31 mV at ff_hot, above 1 mV at two of the three corners), and a CF_X gate on MXRST in the drawing by LVS. The OTA start-up rows take the time to within 10 mV of each start's own final common mode, and the common-mode row judges that final value against VCMO.

### 2.1 Gain error of the doubling

The gain error is measured on pairs of inputs with the same decision at the two edges of each d region, so the residues of the d = +1 and d = -1 pairs reach within 10 mV of plus and minus Vref, with the residue selected onto the test bus into 10 pF per pin. Each input takes two acquisition clocks, so that Cs follows the held input before P1 as it does in the converter.

The terms were separated by runs that vary one of them, all on nominal devices.

| Run | ss_cold | Source |
|---|---|---|
| 4 MHz phases, extracted stage | 0.0227 % | `signoff sim ... mx2_gain --corner ss_cold` on the three-clock bench, 3 pairs |
| every phase twice as long | 0.0177 % | the same with `--at tclk=5e-7` |
| schematic stage | 0.0112 % | the same with `--schematic` |
| extracted stage with its 6 fF of coupling to XN, XP, FA and FB removed | 0.0073 % | scratch copy of that deck |

The largest term is the wiring capacitance between the summing nodes, the Cf top plates and the nets beside them (Cs and Cf bottom plates, VCMI and the reset line), about 0.015 %. Capacitance from these nodes to ground cancels in the four phases, but coupling to a node that moves with the residue does not. On that three-clock bench the longer phases took 0.005 % off at ss_cold, but most of it was the step into P1 that the bench made and the converter does not; on the present bench the longer phases changed the error by at most 0.0021 % at every crossing (section 2.4), so settling is a minor term. The finite gain of OTA2 (A0 of at least 98 dB over the swing at every corner, from `ota_loop`) gives under 0.004 %. With mismatch the CI run of 81b27bc gave 0.0123 to 0.0186 % over the 24 samples, the largest at ff_hot sample 6; how the mend of the clock input moved the ff_hot seeds is in doc/failures, the note on the clock pin. The CI run of 9dbdc65, before the summing-node switches lost the metal 1 beside the output wiring (section 2.5), gave 0.0168 to 0.0202 %, 0.0163 to 0.0193 % and 0.0218 to 0.0243 %. The earlier bench took its first pair 0.5 us after the supply ramp, while the summing nodes and Cf top plates were still returning from floating through the ramp, and on the same samples that pair alone read 0.0027 to 0.0242 % at ss_cold. The excess of the earlier ss_cold figure (0.0286 %) over the other corners was therefore the bench's and not the wiring's. The bench now starts the clock after the ramp with the stage in acquisition and takes its first input when the ladder taps and both output common modes are within 15 uV, and a copy with the pairs in another order read every pair within 0.0013 %, the scatter of the bench's reltol of 2e-4 (doc/failures, the note on the first pair). The design target of half the limit, 0.02 %, is now met at every corner and seed; ff_hot, where the coupling term is largest, keeps the least margin.

### 2.2 Offset

The loop is reversed once (section 5), so the offsets of both OTAs cancel. With v_in the S/H's offset on its input path, v_l and v_x its offsets on the straight and crossed loop paths, and m the loop offset of one doubling, the first cycle adds m - v_x to the residue and every later cycle -(m + v_l), so the input-referred offset is v_in + (m - v_x)/2 - (m + v_l)(1/2 - 2^-9). That leaves the difference between the S/H's input path and the mean of its loop paths, plus 2^-9 of the loop offset. `mx2_gain` reads each term on transistors for every sample: v_in from Y1 in P1 against the input source, v_l and v_x from the residue that the S/H holds in the phi1 after each P4 (the d = 0 pair crossed, the other four inputs straight), and m from the d = 0 pair's residue. In the CI run of dd5e22d the S/H offsets reached 3.99 mV and the loop offset -13.96 mV, and in that of 81b27bc the input-referred offset stayed at 0.0208 LSB or less over the 24 samples (ss_cold sample 3), against the design target of 1 LSB and the project's row of 4 LSB. The three S/H offsets of a sample agree within 25 uV, because the summing-node switch that sets the sampling instant is the same for every path and only the source impedance at its turn-off differs.

The whole converter shows the same on transistors. With mismatch it converted the mid-scale input (vin = 13.281 mV, code 520) exactly in all 8 runs of the `mismatch_codes` row (4 samples at ss_cold and at ff_hot), where before the reversal 6 of 8 such runs converted 4 to 9 LSB high. That input lies 0.25 LSB below the upper edge of its code, so an offset between -0.75 and +0.25 LSB still gives the same code.

`make drift` runs `mx2_gain` at tt with the same 8 samples at -40, 27 and 125 C (drift/olan_doubler.toml, whose decks differ only in their temperature) and prints each sample's offset and gain error with their change. A run on the decks of 973c9fa gave the following table, offsets in LSB with their sign and gain errors in %. The worst offset drift is 0.009 LSB, against the aim of 0.5 LSB, and the gain error moves by at most 0.0018 %.

| Sample | Offset -40 C | 27 C | 125 C | Offset drift | Gain error -40 C | 27 C | 125 C | Change |
|---|---|---|---|---|---|---|---|---|
| 1 | +0.001 | -0.004 | -0.000 | 0.004 | 0.01778 | 0.01737 | 0.01842 | 0.00105 |
| 2 | +0.013 | +0.008 | +0.013 | 0.006 | 0.01769 | 0.01747 | 0.01853 | 0.00105 |
| 3 | -0.017 | -0.018 | -0.020 | 0.002 | 0.01762 | 0.01733 | 0.01873 | 0.00140 |
| 4 | +0.012 | +0.008 | +0.007 | 0.005 | 0.01770 | 0.01746 | 0.01828 | 0.00082 |
| 5 | +0.003 | +0.006 | +0.005 | 0.003 | 0.01791 | 0.01751 | 0.01760 | 0.00040 |
| 6 | -0.017 | -0.009 | -0.014 | 0.009 | 0.01753 | 0.01676 | 0.01850 | 0.00174 |
| 7 | +0.010 | +0.009 | +0.010 | 0.001 | 0.01820 | 0.01767 | 0.01851 | 0.00084 |
| 8 | -0.000 | -0.005 | +0.000 | 0.006 | 0.01839 | 0.02023 | 0.01857 | 0.00184 |
The model's ramps give the same picture independently. Their first and last code transitions (`make plots` on the CI run's model records) put the offset of every model run, the 24 seeds included, between -0.08 and +0.08 LSB, where before the reversal the seeds reached 10.15 LSB.

### 2.3 Noise

ngspice has no periodic noise analysis, so the input noise is an estimate from .noise with the switches frozen in each phase. Each sampled term is the noise across the capacitor that freezes it, integrated to 100 GHz; it changes by under 1 % from 10 GHz. Every cycle adds the P1, P3, P2 and P4 terms to the next residue, which reaches the input through a gain of 1/4 a cycle. The following table gives the terms in uV rms from `signoff sim ... noise` at each corner on the schematic, before the stage was drawn.

| Term | tt | ss_cold | ff_hot |
|---|---|---|---|
| S/H track, across Ch | 84 | 67 | 102 |
| P1, across Cs | 277 | 195 | 355 |
| P3, across Cs | 276 | 194 | 354 |
| P2, across Cf | 210 | 167 | 266 |
| P4, across Ch (OTA2 sampled by the S/H) | 362 | 276 | 460 |
| input-referred, LSB rms | 0.218 | 0.162 | 0.278 |

The OTA2 noise that the S/H samples in P4 is the largest term, followed by the OTA1 noise that Cs samples in P1 and P3. With the extracted stage the CI run gave 0.240, 0.169 and 0.343 LSB rms at tt, ss_cold and ff_hot, so ff_hot misses the stretch goal of 0.3 LSB.

### 2.4 Crossings

`make crossings` runs each block's shortest bench once at the corners that the specification's ranges allow beyond the three of CI, on nominal devices with the extracted stage. The table below gives each bench's latest run. The ota_loop and mx2_gain rows come from `signoff sim crossings/olan_doubler.toml ota_loop` and `... mx2_gain` on the files of commit 2c0ae05 (2026-12-23), with the drawn stage as it is now and the loop bench's present servo. The phasegen row comes from `signoff sim crossings/olan_doubler.toml phasegen` on the files of commit 9f4eb37, with CLK from a sky130_fd_sc_hd__clkbuf_4 and the enables from the cells that the routed controller places on them. The CLK swing read 100 % of the supply and the latched enables 99.87 % or more at every crossing. The ota_startup, comparator and converter rows come from the runs of 2026-12-22 and commit da08eb2 (Magic's netlist with merged fingers for the last three runs of that day), before the last changes of the drawn stage, and were not run again.

| Bench | ss, 125 C, 1.62 V | ff, 125 C, 1.62 V | ff, -40 C, 1.98 V | ss, -40 C, 1.62 V, R and C low | ff, 125 C, 1.98 V, R and C high |
|---|---|---|---|---|---|
| mx2_gain, gain error (%) | 0.0158 | 0.0148 | 0.0133 | 0.0172 | 0.0124 |
| mx2_gain, phases twice as long (%) | 0.0162 | 0.0162 | 0.0152 | 0.0173 | 0.0145 |
| ota_loop, loop gain / PM / CM PM | 90.7 dB / 67.5 / 64.2 deg | 91.3 dB / 74.9 / 63.2 deg | 102.8 dB / 84.0 / 66.2 deg | 97.1 dB / 63.0 / 65.4 deg | 94.7 dB / 83.0 / 68.2 deg |
| ota_startup (us) | 0.548 | 0.557 | 0.613 | 0.616 | 0.693 |
| comparator threshold error (mV) | 1.0 | 1.0 | 1.0 | 1.0 | 1.0 |
| phasegen non-overlap / lead (ns), short pulses | 4.02 / 2.19, 0 | 4.22 / 2.19, 0 | 4.56 / 2.36, 0 | 3.97 / 2.18, 0 | 5.74 / 2.97, 0 |
| converter, code at 520 | 520 | 520 | 520 | 520 | 520 |

Every run met its row. The loop bench at ss, -40 C, 1.62 V with passives low found no operating point until its servos were limited by x/(1+|x|) in place of a steep tanh (doc/failures, the note on the loop bench at that crossing); the other loop figures are those of the earlier runs to within 0.1 dB and 0.3 degree. The comparator's threshold error reads at the resolution of its 2 mV ramp step. The gain errors fell by 0.003 to 0.006 % against the earlier drawing, whose figures at the same crossings were 0.0168 to 0.0227 %, after the summing-node switches lost the metal 1 beside the output wiring (section 2.5).

### 2.5 Drawn stage

`layout/mx2.tcl` draws the whole MX2 stage in Magic from the kit's device generators. Cs and Cf are four 11 um MIM units each, in a common-centroid array inside a ring of dummy units, with ground shields between its columns. Each switch and its twin are mirrored about the stage's axis, and the OTA's input pair and CMFB pairs are common-centroid. The summing nodes and the Cf top plates run over a ground trunk and between ground tracks, because their coupling to other nets does not cancel in the four phases, and the four switches on the summing nodes keep metal 1 on their stripes only at the strap end (doc/failures, the note on the same-side coupling across CF_X at ff_hot). The stage covers 97 548 um2 with 3 906 fF of wiring capacitance, and `signoff run signoff/mx2.toml` finds no DRC error in KLayout's deck or Magic's full rules and an LVS match. The picture below is made by `make png` (scripts/layout_png.py) from the built GDS.

Magic writes each finger of a drawn transistor as its own device, 221 in all where the schematic has 73. The converter's benches simulate the stage from `make pex`, which takes Magic's netlist (`signoff extract`) and writes each set of parallel fingers back as one device with the summed width and junction geometry and nf set to the finger count (scripts/merge_fingers.py). Every capacitor of the extraction is kept. The kit bins on the width of one finger and scales mismatch with the whole gate area, so the merged device keeps both. With mismatch off, mx2_gain at tt read 0.01636, 0.01759 and 0.01578 % for the three d regions on Magic's netlist and 0.01658, 0.01687 and 0.01594 % on the merged one, in two thirds of the time (scratch runs of the mx2_gain deck of a9cd96e, reltol 1e-4 and a 2 ns step, nominal devices). In a DC run at tt, an lvt PMOS of 64 um in 8 fingers carried exactly 8 times the current of one 8 um finger, and 0.6 % less than one 64 um finger. The stage's own configuration keeps Magic's netlist.

![MX2 stage](doc/mx2_layout.png)

### 2.6 Switch on-resistance

The signal switches are lvt transmission gates sized at ss_cold and 1.62 V with body effect. None is bootstrapped. The following table gives the on-resistance from `make ron` (the switch_ron bench at ss_cold, 1.62 V, -40 C), in ohms, from the earlier version of the design, since the switches did not change.

| Level (V) | Feedback, 10/20 um | Sampling, 5/10 um | Test bus, 2/4 um |
|---|---|---|---|
| 0.45 | 115 | 238 | 652 |
| 0.60 | 176 | 376 | 1071 |
| 0.75 | 467 | 1051 | 3483 |
| 0.90 | 1129 | 2293 | 6158 |
| 1.05 | 574 | 1155 | 3048 |
| 1.20 | 378 | 760 | 2007 |
| 1.35 | 290 | 582 | 1532 |

The summing-node switches are single nfet_01v8_lvt devices of 1 um at 0.6 V, 2.53 kohm at ss_cold. They are kept that small because their channel charge splits through the signal-dependent resistance of the switches beside them (doc/failures, the note on the injection split).

### 2.7 Run time

Every run is one ngspice thread. The following table gives the time between the start and the end of each run (a deck's run.sp and run.log, a command bench's command.log.cmd and command.log), printed by `scripts/bench_times.py` at the end of the CI run of 3521557, `.ci/run` with CI=true in a fresh clone with shared/ copied beside it and an empty HOME, on 8 cores. It is wall time with at most eight runs at once on 8 cores, so it is close to each run's CPU time. That CI run took 158.8 CPU-minutes, as `scripts/run_tests.sh` prints it at its end, against the project's present budget of 150, which stands open in `signoff/pending` (row `ci_cpu`, with the earlier runs and the cost of the clock cell in doc/failures, the note on the CI budget). On a 2-core machine the run is about an hour and twenty minutes of CI.

| Bench | Runs | Longest run (s) | All runs (s) |
|---|---|---|---|
| comparator | 24 | 9 | 173 |
| controller | 1 | 0 | 0 |
| converter | 30 | 64 | 1375 |
| converter_pair | 17 | 165 | 2279 |
| flow | 1 | 91 | 91 |
| model | 27 | 74 | 1840 |
| mx2_gain | 26 | 103 | 2321 |
| noise | 3 | 19 | 45 |
| ota_loop | 3 | 200 | 399 |
| ota_startup | 27 | 15 | 291 |
| phasegen | 3 | 77 | 220 |
| reset | 1 | 10 | 10 |

The bench table sums to 9044 s (150.7 CPU-minutes), so the benches alone are over the budget. The rest of the 158.8 CPU-minutes is the stage's own configuration (DRC, LVS, extraction and its short bench), the four planted faults and the project's own tests. The enables of the phase generator, the converter and the converter pair now come through the cells that the routed controller places on them, and each enable latch carries two inverters more. Started together with the decks of d2a4a13 at tt under /usr/bin/time on this machine, the new decks took 1.34 times the user CPU time of the old for `phasegen`, 1.13 times for the `converter` runs at vin = 13.281 mV and 1.10 times for the `converter_pair` runs at a controller delay of 10 ns. The same decks, which print every figure the same, took 177.3 CPU-minutes in the CI run of 81b27bc (table 10115 s), 146.7 in that of 642f86e (8326 s) and 158.8 in this one, so the machine's load moves the total by up to a fifth; the CI run of a9d1c36, whose decks differed from those of dd5e22d only in a comment, likewise took 174.3 CPU-minutes against 151.4. The same table summed to 7814 s in the CI run of 29503c9, 8295 s in that of 60cf277, 8966 s in that of 034e71e and 8585 s in that of dd5e22d. Against the CI run of 85cca6f (110.5 CPU-minutes), the 18 exact-code cases of the controller delay, the SEL steps and the test bus run on `converter_pair`, which simulates the converter twice. Each of its runs takes the same timepoints as a plain converter run with about 2.5 times the device-loading time, about 2.7 plain runs in all. `converter` adds the pins leading VDDA at ff_hot and the six runs at both ends of the input common mode at ss_cold, `mx2_gain` adds the two common-mode runs, and `model` adds its feedback deck, which alone took 2.1 s at tt. In `converter_pair` the controller keeps a d_cosim delay of 2 ns and reads a copy of CLK that leads by 2 ns less the controller delay, so the case at 0.1 ns runs at the coarse solver settings. The deck before and after that change, started together under /usr/bin/time at ff_hot, took 5.2 times as long before (doc/failures, the note on the converter pair). The attempts to win the budget back elsewhere, and why each was turned down, are in doc/failures, the note on the CI budget.

The four benches that the CI cost rested on were timed against the landed version of the first transistor-level landing (commit 47052ea), one run of each at tt, in one sitting on this machine with /usr/bin/time and nothing else running. Each old run was started together with its new counterpart on a core of its own (taskset), and the new run was repeated until the old one ended, so both met the same load; the ratio is the old CPU time over the mean of the new runs. The following table gives the result for commit da08eb2.

| Bench | Ratio, old over new | What changed |
|---|---|---|
| converter | 5.5 | reltol 5e-3 with KLU and the step left to the simulator, shorter run, stage with merged fingers |
| comparator | 3.1 | narrower ramp in coarser steps |
| phasegen | 4.9 | reltol 1e-3 with KLU, shorter run |
| mx2_gain | 2.8 | reltol 2e-4 with KLU and a 5 ns step, stage with merged fingers, but on the extracted stage and with four clocks per input |

Weighted by the old run counts (20 converter runs, 24 each of comparator and mx2_gain, 3 of phasegen) the four together are 3.6 times cheaper. Two earlier sittings, all eight runs started at once and each run once while a ninth simulation shared the machine, gave 3.6 and 2.9; there the new runs, which end first, met more of the load than the old ones. The converter now runs 32 cases where it ran 20, for the new select, test-bus and idle rows.

### 2.8 First code after power-up

`make power-up` (runs/power_up.toml) converts the mid-scale input at ss_cold with 4 mismatch samples after a supply ramp of 0.5 us. CLK starts as the supply reaches its level, and RSTN rises at 0.9 us, after the two clock edges that the reset needs. The S/H takes its first sample at 1.74 us, 1.24 us after the supply is up, and VALID rises with the first code at 6.75 us. In the run of 9dbdc65 all four first codes were exact (code 520). The first code after power-up is therefore right with RSTN released 0.4 us after the supply is up, and it comes 5.85 us after RSTN. The converter rows of the sign-off release RSTN at 1.04 us.

## 3 Use

Two commands do all the set-up on a fresh machine of this kind. The first builds the controller and the drawn stage and runs one conversion on transistors at the typical corner for each of three DC inputs, near codes 128, 520 and 960, printing each code with its ideal code (52 s in all on 8 cores in a fresh clone of commit 072dfc2 with an empty HOME, set-up included); the second builds the drawn stage and runs the project's tests and the sign-off.

```
make convert
make test
```

`make convert CORNER=ss_cold VIN=0.9` converts other inputs at another corner, one conversion an input (convert/olan_doubler.toml), `make gds` builds the stage's GDS into build/, `make png` redraws its picture and `make crossings` runs the crossings. `make drift` runs the offset drift of section 2.2, `make power-up` the first code after power-up of section 2.8, `make flow` takes the controller through the OpenROAD flow, `make r12` runs the threshold sweep of section 7.1, `make model-halved` the model with its phase time halved (section 7), and `make plots` draws the datasheet's linearity and spectrum plots from the model records of the last `make test`. `.ci/run` installs the Debian packages that these need and then runs `make test`.

The project needs these tools, which the machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and its Icarus bridge | every bench, with the controller co-simulated |
| Icarus Verilog 13 | the controller for d_cosim, the model, the controller's bench and reset test |
| Magic, Netgen and KLayout | the drawn stage, its DRC, LVS and extraction, and its picture |
| OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`) | the controller's flow on sky130hd |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, generators and standard cells |
| Python 3 with venv | the project's own tests (pytest into `build/venv`), and the datasheet plots (matplotlib into `build/plotenv`) |

## 4 Pins

The converter's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 1.6 V p-p about 0.9 V |
| VREFP, VREFN | in | references, 1.3 V and 0.5 V, with 10 ohm and 1 nF of board decoupling |
| IBIAS | in | 10 uA bias current into the chip |
| CLK | in | 4 MHz, 50 % duty, full swing from a CMOS output such as sky130_fd_sc_hd__clkbuf_4 on the VDDA level, which the benches use; the load is one inverter and the wiring |
| RSTN | in | asynchronous reset of the controller, active low, held for at least two rising edges of CLK |
| SEL[1:0] | in | test-bus select, applied in acquisition only |
| CODE[9:0], VALID | out | conversion result, updated at the rising edge of clock 0 |
| TBP, TBN | out | analog test bus, at most 10 pF each of pad, protection and probe |
| VDDA, VSSA | supply | 1.62 to 1.98 V |

No input, reference or clock pin may rise above VDDA + 0.3 V, because the p+ junctions of the PMOS switches at VREFP and at the input would forward-bias into their n-wells. Every bench ramps each pin with VDDA, and the converter's own rows hold the ramp currents into VREFP and VINP under 1 mA.

The test bus carries the signals in the following table. With SEL = 00 both bus pins are tied to VSSA. Each pin sits behind about 400 kohm of res_high_po, and the pins settle with a time constant of about 4 us into 10 pF. While a pin charges from VSSA after a select, it draws the selected level over about 400 kohm from the residue or the tap, and that current decays with the same time constant. The bus shows levels, and residues with the clock slowed down. With 40 kohm the load had raised the gain error to 0.042 % with the residue selected.

| SEL | TBP | TBN |
|---|---|---|
| 00 | VSSA | VSSA |
| 01 | Y2P (residue) | Y2N |
| 10 | Y1P (S/H output) | Y1N |
| 11 | VCMO | VCMI |

## 5 Conversion

The S/H acquires on phi2 of clocks 62, 63 and 0 to 43, and samples at the end of clock 43. Clocks 44 to 61 hold nine doublings of two clocks each, clock 62 gives the tenth decision, and CODE and VALID update at the rising edge of clock 0 of the next frame, 20 clocks after the sampling instant. After reset the count starts at clock 40, so the first code comes 24 clocks after reset.

The loop is reversed once to cancel the offsets of both OTAs. In the P4 of the first doubling (clock 45) the S/H samples the residue crossed (SH_LOOPX, Y2P onto the side of Y2N), and in every later P4 straight (SH_LOOP). From then on the loop carries the negated residue, the comparators decide on it, and the controller subtracts every decision after the first. With d(k) the decision in the input's own frame, D is the sum of d(k) 2^(10-k) and CODE = (D + 1024) >> 1. A loop offset enters the first cycle with one sign and every later cycle with the other, so it reaches the input as 2^-9 of itself, and the S/H's offset cancels with it to the difference between its input path and its loop path. Because the mapping reads only one threshold of the tenth decision (the upper comparator, which sees the negated residue), code n spans inputs from n - 0.25 to n + 0.75 LSB above the ideal floor mapping, a fixed offset of a quarter LSB. A run of the model without parameters, outside CI, gave codes equal to the floor mapping plus a quarter LSB for 22 046 inputs across the range, among them two beside each code edge. OTA2 is held in reset whenever it is not doubling (acquisition and the phi2 of clock 62), so Y2 stays within its swing there.

## 6 Files

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block: ota, sha, mx2, comparator, phasegen, testbus, bias, the top olan_doubler, and the wire load |
| `layout/mx2.tcl` | the drawing of the MX2 stage |
| `rtl/controller.sv` | the controller |
| `benches/` | ngspice benches (the converter's two decks, alone and beside an undisturbed copy, share converter.inc), the controller's self-checking bench and reset test with their runner, and the switch lines of the stage's own bench (written by `scripts/stage_phases.py`) |
| `model/` | the real-number model, its testbench, the bench that takes its parameters from block runs, and the threshold sweep of section 7.1 |
| `measure/linearity.py` | code-density DNL, INL and missing codes, and SNDR of code records |
| `flow/` | the controller's constraints and settings for the OpenROAD flow on sky130hd |
| `signoff/` | the sign-off configurations (the converter, and the drawn stage alone), the locked limits and the open items (`signoff/pending`) |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `convert/`, `drift/`, `runs/` | the configurations of `make convert`, the drift run and the power-up run, outside CI |
| `scripts/` | the schematic rule check, the test runner, the run-time table, the finger merge, the flow runner, the layout picture, the datasheet plots, the drift table and the table of `make convert` |
| `doc/` | the datasheet with its plots, the review table, the layout picture and a note for each design failure |
| `tests/` | the project's own tests and their cases, and the planted faults |

## 7 Real-number model

The model (`model/olan_doubler_model.sv`) holds the project's controller unchanged and a real-number analog part (`model/olan_doubler_analog.sv`) that acts on the controller's enables at the phase edges, as the phase generator's latches do. The S/H holds the input from the end of the acquisition window and the residue from the end of each P4, crossed in the first doubling and straight in the later ones, Cs takes Y1 at the end of P1 and P3, the comparators latch on Y1 after phi1 in the clocks with en_lat, and the residue Y2 = Y1(P1) + Y1(P3) - d Vref forms at the end of P4. The OTA's finite gain enters by output level from a table, each phase settles with slewing and a time constant, and every sample takes Gaussian noise from `$dist_normal` with the seed of `+seed=N`. Injection and its mismatch enter through the measured S/H and loop offsets and the measured doubling gain. Without `+params=FILE` every error is zero and the codes are exactly those of section 5, which 300 random inputs confirmed. A testbench reads `u_analog.y1` (S/H output), `u_analog.y2` and `u_analog.residue_first` (residue after the first doubling) hierarchically.

The bench `model` (`model/run_model.py`) runs five short decks at its corner and mismatch seed, writes the parameter file, runs the model in Icarus and prints the figures. The following table gives the source of each parameter.

| Parameter | Deck | Source |
|---|---|---|
| S/H offset, doubling gain, loop offset | `residue.sp` | S/H, drawn MX2, phase generator, comparators and test bus, the d = 0 pair at plus and minus 0.15 V |
| Vref | `residue.sp` | VREFP - VREFN at the pins at the end of P2 |
| slew rate | `residue.sp` | mean slope of the largest residue from 10 to 60 % in P4 |
| OTA gain over the output, S/H gain | `ota_gain.sp` | AC gain of the ota cell at nine output levels from -0.8 to 0.8 V, closed through a feedback of 0.45 |
| settling time constants | `ota_gain.sp` | unity-gain frequency with 1.5 pF a side, over the feedback factors below |
| feedback factors | `feedback.sp` | summing nodes over outputs at 1 MHz, in the S/H hold and in the doubler's P2 and P4 networks (the smaller doubler factor is taken), with the pair, replica, switches and wiring |
| phase time | `residue.sp` | shortest settled window of the hold, P2 and P4, from the last switch line that closes the loop to the first that freezes the sample |
| comparator thresholds | `threshold.sp` | strobed ramp of 5 mV steps through each threshold |
| sampled noise | `noise.sp` | .noise across Ch, Cs and Cf in each frozen phase, an estimate |

The residue figure compares the noiseless model with the transistors after the first doubling on four other inputs of the same run (plus and minus 0.5 and 0.79 V, residues up to 0.78 V). DNL, INL and missing codes come from a ramp over plus and minus 0.835 V with 20 hits a code, and SNDR from a sine of 1023 cycles in 2048 samples at 0.78 V amplitude, both measured by `measure/linearity.py`.

The following table gives the figures of the model bench in the CI run of 81b27bc, one run at each corner on nominal devices and 8 mismatch seeds at each corner. CPU time is that of the command and its children (printed as cpu_s), with up to eight runs at once on 8 cores. The five decks took 53 to 60 s of each nominal run (cpu_decks_s).

| Run | Residue error (mV) | DNL (LSB) | INL (LSB) | Missing codes | SNDR (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.176 | 0.350 | 0.318 | 0 | 59.60 | 88 |
| tt, 8 seeds | 0.035 to 0.242 | 0.301 to 0.400 | 0.282 to 0.414 | 0 | 59.17 to 59.56 | 63 to 82 |
| ss_cold | 0.218 | 0.300 | 0.271 | 0 | 60.39 | 87 |
| ss_cold, 8 seeds | 0.096 to 0.617 | 0.300 to 0.350 | 0.246 to 0.353 | 0 | 60.32 to 60.57 | 71 to 75 |
| ff_hot | 0.214 | 0.400 | 0.366 | 0 | 58.07 | 79 |
| ff_hot, 8 seeds | 0.107 to 0.529 | 0.400 to 0.550 | 0.323 to 0.567 | 0 | 57.73 to 58.12 | 66 to 87 |

The feedback factors and the phase time that the same runs took from their decks are given below. Over the 8 seeds of a corner the factors moved by under 0.002 and the phase time by about 1 ns. Before they were measured, the model used 0.85, 0.45 and 115 ns at every corner.

| Corner | S/H hold factor | Doubler factor | Phase time (ns) |
|---|---|---|---|
| tt | 0.777 | 0.422 | 118.0 |
| ss_cold | 0.803 | 0.430 | 114.5 |
| ff_hot | 0.746 | 0.411 | 119.7 |

`make model-halved` runs the model at tt once with the phase time halved (MODEL_PHASE_SCALE=0.5), outside CI, to show how far its figures rest on the settling terms. On the files of commit 2c0ae05 the phase time went from 117.9 to 58.9 ns, the residue error from 0.193 to 0.233 mV, the INL from 0.350 to 0.391 LSB and the SNDR from 59.57 to 59.56 dB (`signoff sim signoff/olan_doubler.toml model --corner tt --samples 0`, with and without the halving). With the doubler's 5.1 ns time constant the linear settling error of a full phase is about 1e-10 of a step. In the model's equations slewing at 38 V/us takes up to about 20 ns of the phase first, so in the halved phase about 39 ns remain for the linear part, an error of about 5e-4 of the linear step (an estimate from the equations, not a separate run); the figures move, so the settling terms are seen.

The DNL and INL of these records are set mostly by the sampled noise, about 0.24 LSB rms at the input at tt from the .noise terms. With 20 hits a code, that noise moves each transition of the record by an estimated 0.08 LSB rms, and the worst of 1022 codes reads 0.30 to 0.55 LSB. The same ramp on the noiseless parameter files of the nominal folders of the CI run of fd80a03, before the loop reversal, rerun outside CI with vvp and `measure/linearity.py`, gave a DNL of 0.050 LSB and an INL of 0.049 to 0.069 LSB at the three corners.

### 7.1 Threshold tolerance

`make r12` moves the upper threshold of the ninth decision from 0 to 150 mV above and below Vref/4 in 10 mV steps on the otherwise ideal model, converts a ramp four codes wide in steps of 1/128 LSB, and counts codes that differ from the ideal model's. With the loop reversed, the ninth decision is taken on the negated residue, so the harmful direction is a threshold moved toward zero. The run at commit 6d02ca9 gave no code error up to 150 mV above, none up to 100 mV below and the first at 110 mV below (6 of 512 codes, each 1 LSB), so the threshold tolerates 100 mV, 60 mV more than the specification's limit of 40 mV.
