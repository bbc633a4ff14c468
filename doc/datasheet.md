# OLAN-doubler 10-bit cyclic ADC

## 1 Description

OLAN-doubler is a 10-bit cyclic analog-to-digital converter for the multiplexed sensor channel of an industrial controller, on SKY130 with 1.8 V devices. It converts at 62.5 kS/s from a 4 MHz clock, with 64 clock periods a conversion. Each cycle resolves 1.5 bits, and the redundancy absorbs comparator offsets up to 100 mV. The multiply-by-two stage uses the ratio-independent four-phase sequence, so its gain rests on charge conservation and not on a capacitor ratio, and the converter needs no trim. The circuit is fully differential with bottom-plate sampling. The loop is reversed once after the first decision, so the offsets of both amplifiers and their drift over temperature cancel without trim.

A sample-and-hold (S/H) holds the input, the multiply-by-two stage (MX2) forms the residue 2V - d Vref, and two comparators at plus and minus Vref/4 give the decision d of each cycle. The residue returns to the S/H for the next cycle. A SystemVerilog controller sequences the conversion and applies the redundancy correction.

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

## 2 Pins

The pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| VINP, VINN | in | differential input, 1.6 V p-p about a common mode of 0.8 to 1.0 V |
| VREFP, VREFN | in | references, 1.3 V and 0.5 V, with 10 ohm and 1 nF of board decoupling |
| IBIAS | in | 10 uA bias current into the chip |
| CLK | in | 4 MHz, 50 % duty, full swing from a CMOS output such as sky130_fd_sc_hd__clkbuf_4 on the VDDA level, which the benches use; the load is one inverter and the wiring |
| RSTN | in | asynchronous reset of the controller, active low, held for at least two rising edges of CLK |
| SEL[1:0] | in | test-bus select, applied in acquisition only |
| CODE[9:0], VALID | out | conversion result, updated at the rising edge of clock 0 |
| TBP, TBN | out | analog test bus, at most 10 pF each of pad, protection and probe |
| VDDA, VSSA | supply | 1.62 to 1.98 V |

## 3 Operating conditions

The converter is specified over the conditions in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDDA | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Clock frequency | | 4 | | MHz |
| Input range, differential | -0.8 | | 0.8 | V |
| Input common mode | 0.8 | 0.9 | 1.0 | V |
| VREFP, VREFN | | 1.3, 0.5 | | V |
| Bias current into IBIAS | | 10 | | uA |

The input common mode sets where the S/H's summing nodes sit after the first hold, which moves them by about 0.8 (VCMO - VIN_CM), and OTA1's tail has the least headroom at ss_cold. At both ends of the range, at ss_cold on nominal devices, the three DC inputs of section 4 converted to their ideal codes and the multiply-by-two gain error read at most 0.0145 % (1.0 V), against 0.04 %, and the input-referred offset at most 0.0024 LSB (0.8 V) (rows `input_cm_codes`, `input_cm_gain` and `input_cm_offset` in the CI run of 81b27bc).

## 4 Electrical characteristics

The figures in this section come from the CI run of 81b27bc on 2026-12-23, `.ci/run` in a fresh clone, which ran `signoff run` on both sign-off configurations, unless a row names another run. The corners are tt (27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, resistors and capacitors high) and ff_hot (ff, 125 C, 1.98 V, resistors and capacitors low). Min and max cover the three corners and, where a row runs with mismatch, 8 fixed mismatch seeds at each corner. Typical is the tt corner on nominal devices where the row has such a run, and otherwise the median of the 8 tt seeds. Every model run means the three corners on nominal devices and the 24 seeds, 27 runs. "Extracted" marks a bench that holds the drawn MX2 stage as extracted, with the other blocks as transistor-level schematics with estimated wire loads. "Model" marks the real-number model, whose parameters come from transistor runs at the same corner and seed.

The converter's characteristics are listed in the following table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | | | 10 | | bit | |
| Conversion rate | CLK 4 MHz | | 62.5 | | kS/s | |
| Latency, sampling instant to CODE | | | 20 | | CLK periods | |
| Offset error, magnitude | 24 seeds | 0.000 | 0.009 | 0.021 | LSB | extracted, `mx2_gain` |
| Offset drift, -40 to 125 C | tt, 8 seeds, `make drift` at 973c9fa | 0.001 | 0.005 | 0.009 | LSB | extracted, `mx2_gain` |
| Offset error | every model run | -0.08 | -0.05 | 0.05 | LSB | model |
| Gain error, full scale | every model run | -0.073 | -0.010 | 0.020 | % | model |
| Gain error of the multiply-by-two | 24 seeds | 0.0123 | 0.0134 | 0.0186 | % | extracted, `mx2_gain` |
| DNL | every model run | 0.30 | 0.35 | 0.55 | LSB | model |
| INL | every model run | 0.25 | 0.32 | 0.57 | LSB | model |
| Missing codes | every model run | | 0 | 0 | | model |
| SNDR | 31.2 kHz, 0.78 V amplitude, every model run | 57.73 | 59.60 | 60.57 | dB | model |
| Input noise | estimate from .noise | 0.169 | 0.240 | 0.343 | LSB rms | extracted |
| Comparator threshold error | 24 seeds | 1.0 | 5.0 | 11.0 | mV | schematic |
| Analog power | mid-scale input | 1.469 | 1.694 | 1.972 | mW | extracted, `converter` |
| OTA start-up after the supply ramp | nominal devices | 0.467 | 0.565 | 0.588 | us | extracted, `ota_startup` |
| First code after power-up, right | ss_cold, 4 seeds, `make power-up` at 9dbdc65 | | | 6.25 | us after the supply is up | extracted, `converter` |

The loop is reversed once (section 5), so the offsets of both OTAs cancel to 2^-9 of their sum. The offset error under mismatch is formed from the S/H offsets of its input path and of its straight and crossed loop paths and from the loop offset, which `mx2_gain` measures on transistors for each seed, as v_in + (m - v_x)/2 - (m + v_l)(1/2 - 2^-9). The table gives its magnitude. Its drift is the largest change of a seed's signed offset between -40, 27 and 125 C at tt. The whole converter converted mid-scale to the ideal code in all 8 runs with mismatch at ss_cold and ff_hot. The model's offset error is the mean error of the first and last code transitions of its ramp, positive where codes begin above the ideal input. The offset and full-scale gain errors of the model are printed by `make plots` for each run. The full-scale gain error compares the span from the first to the last code transition of the model's ramp with its ideal 1021 LSB, and it follows the reference VREFP - VREFN directly. The multiply-by-two gain error is that of one doubling, measured on transistor pairs of inputs with the same decision, and it sets the DNL at the major transitions. DNL and INL are measured by code density with endpoint correction on a ramp of 20 hits a code, where the sampled noise moves each transition by about 0.08 LSB rms, so the figures are mostly noise. The input noise is an estimate, because ngspice has no periodic noise analysis, and it sums the noise across Ch, Cs and Cf frozen in each phase. The analog power counts VDDA and both reference pins over one conversion and leaves out the controller.

## 5 Conversion timing

One conversion takes 64 periods of CLK, numbered 0 to 63. The S/H acquires on phi2 of clocks 62, 63 and 0 to 43 and samples at the end of clock 43. Clocks 44 to 61 hold nine doublings of two clocks each, clock 62 gives the tenth decision, and CODE and VALID update at the rising edge of clock 0 of the next frame, 20 clocks (5 us) after the sampling instant. VALID is high for one clock period. After reset the count starts at clock 40, so the first code comes 24 clocks after reset. The timing is summarised in the following table.

| Clocks | S/H | MX2 | Comparators |
|---|---|---|---|
| 62, 63, 0 to 43 | acquires, samples at the end of 43 | OTA2 held in reset | decide on Y1 at clock 62 (tenth decision) |
| 44 to 61, even | holds Y1 (P1 and P2) | samples Y1, then transfers with subtraction | decide on Y1 in P1 |
| 44 to 61, odd | takes the residue (P3 and P4) | samples Y1 again, then redistributes | idle |

In the P4 of the first doubling (clock 45) the S/H takes the residue crossed, and in every later P4 straight, so the loop carries the negated residue from the second decision on. The controller subtracts every decision after the first. With d(k) the decision in the input's own frame, D is the sum of d(k) 2^(10-k), and CODE = (D + 1024) >> 1. The offsets of both OTAs enter the first cycle with one sign and every later cycle with the other, so they cancel to 2^-9 of their sum, and only the difference between the S/H's input and loop sampling paths remains. The mapping reads only one threshold of the tenth decision, so code n spans inputs from n - 0.25 to n + 0.75 LSB above the floor mapping, a fixed offset of a quarter LSB. Inputs beyond full scale convert to 0 or 1023.

## 6 Linearity

The DNL and INL of the model run with the largest INL over every corner and seed (ff_hot, seed 1) are plotted against code below. The model holds the transistors' S/H and loop offsets, doubling gain, OTA gain over the output swing, settling and slewing, comparator thresholds and sampled noise of that corner and seed. The same ramp on the noiseless parameter files that the model bench writes, rerun from the folders of the three corners of the CI run of fd80a03, before the loop reversal, gave a DNL of 0.050 LSB and an INL of 0.049 to 0.069 LSB, near the resolution of a ramp of 20 hits a code. The plotted errors are therefore mostly the noise of the record. The dashed lines are the specification's limits of 0.9 LSB for DNL and 1 LSB for INL.

![DNL and INL against code](linearity.png)

The plot is made by `make plots` (scripts/datasheet_plots.py) from the ramp records that the model bench left in the sign-off's run folders.

## 7 Spectrum

The spectrum below is that of the same model run, a coherent sine of 1023 cycles in 2048 samples (31.2 kHz at 62.5 kS/s) at 0.78 V amplitude. Its SNDR is 58.01 dB. Over every model run the SNDR lies between 57.73 and 60.57 dB, where ideal 10-bit quantization gives 62.0 dB, and the sampled noise takes most of the difference.

![Spectrum near Nyquist](spectrum.png)

The plot is made by the same script from the sine record of that run.

## 8 Power

The analog power of one conversion at mid-scale input is given in the following table. It counts VDDA and both reference pins and leaves out the controller, which the benches simulate as logic, and the cells that drive CLK and the enables.

| Corner | Power (mW) |
|---|---|
| tt (27 C, 1.8 V) | 1.694 |
| ss_cold (-40 C, 1.62 V) | 1.469 |
| ff_hot (125 C, 1.98 V) | 1.972 |

The specification limits the analog power at the typical corner to 3 mW.

## 9 Drawn stage

The multiply-by-two stage (OTA2, its 28 switches, Cs and Cf) is drawn in Magic from the kit's device generators by layout/mx2.tcl. Cs and Cf are four 11 um MIM units each, in a common-centroid array inside a ring of dummy units. Each switch and its twin are mirrored about the stage's axis, and the OTA's input pair and CMFB pairs are common-centroid. The four switches on the summing nodes keep metal 1 on their source and drain stripes only at the end where each strap leaves, which keeps the residue's coupling onto the summing node of its own side small. The stage covers 97 548 um2 with 3 906 fF of wiring capacitance, and passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS against its schematic (`signoff run signoff/mx2.toml`). The converter's benches simulate its extracted netlist.

![MX2 stage](mx2_layout.png)

## 10 Test bus and power-up

The test bus shows the signals in the following table on TBP and TBN. SEL is applied only in acquisition, away from the last acquisition clock and clock 62.

| SEL | TBP | TBN |
|---|---|---|
| 00 | VSSA | VSSA |
| 01 | Y2P (residue) | Y2N |
| 10 | Y1P (S/H output) | Y1N |
| 11 | VCMO | VCMI |

Each bus pin sits behind about 400 kohm of res_high_po and may carry at most 10 pF of pad, protection and probe, so the pins settle with a time constant of about 4 us. While a pin charges from VSSA after a select, it draws the selected level over about 400 kohm from the residue or the tap, and that current decays with the same time constant. A selected bus changes no code. The bus shows levels, and residues with the clock slowed down.

No input, reference or clock pin may rise above VDDA + 0.3 V, because the p+ junctions of the PMOS switches at VREFP and at the input would forward-bias into their n-wells. Within that limit a pin may lead VDDA during power-up. With VREFP, VREFN, VINP and VINN each 0.3 V above VDDA until it reached its level, the largest current into VREFP was 0.060 mA and into VINP 0.017 mA at ff_hot, against 1 mA (rows `ramp_lead_vrefp_current` and `ramp_lead_vinp_current` in the CI run of dd5e22d), and the code at mid-scale was exact.

After power-up, RSTN must be held for two rising edges of CLK. With the supply ramped in 0.5 us, CLK started as the supply reached its level and RSTN released 0.4 us later, the first code at mid-scale was exact in all 4 mismatch seeds at ss_cold (`make power-up` at 9dbdc65). It appeared 5.85 us after RSTN and 6.25 us after the supply was up, and the S/H took its sample 1.24 us after the supply was up.

## 11 Not yet verified

The following items are open, each with its figure in `signoff/pending`.

| Item | State |
|---|---|
| OTA output common mode under mismatch | 2 of 24 seeds settle just outside the 10 mV band about VCMO (10.73 mV at ss_cold seed 6 and 10.35 mV at ss_cold seed 5). Their start-up to their own final common mode is within 0.62 us, as for every seed. |
| Input noise | The estimate reaches 0.343 LSB rms at ff_hot against the specification's stretch goal of 0.3 LSB. |
| Layout | Only the MX2 stage is drawn. The S/H, comparators, phase generator, bias, test bus, top level and pads are simulated as schematics with estimated wire loads, and the controller is routed alone. |
| Linearity on transistors | DNL, INL and SNDR come from the model. The transistors convert three DC inputs and two over-range inputs at each corner, and the model's first residue agrees with theirs within 0.26 mV on nominal devices and within 0.87 mV over the 24 seeds. |

The controller's SEL synchronizer has no reset, so RSTN must be held for at least two rising edges of CLK (section 2).

