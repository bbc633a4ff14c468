# OLAN-doubler 10-bit cyclic ADC

## 1 Description

OLAN-doubler is a 10-bit cyclic analog-to-digital converter for the multiplexed sensor channel of an industrial controller, on SKY130 with 1.8 V devices. It converts at 62.5 kS/s from a 4 MHz clock, with 64 clock periods a conversion. Each cycle resolves 1.5 bits, and the redundancy absorbs comparator offsets up to 100 mV. The multiply-by-two stage uses the ratio-independent four-phase sequence, so its gain rests on charge conservation and not on a capacitor ratio, and the converter needs no trim. The circuit is fully differential with bottom-plate sampling.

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
| VINP, VINN | in | differential input, 1.6 V p-p about 0.9 V |
| VREFP, VREFN | in | references, 1.3 V and 0.5 V, with 10 ohm and 1 nF of board decoupling |
| IBIAS | in | 10 uA bias current into the chip |
| CLK | in | 4 MHz, 50 % duty |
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
| Input common mode | | 0.9 | | V |
| VREFP, VREFN | | 1.3, 0.5 | | V |
| Bias current into IBIAS | | 10 | | uA |

«FILL characteristics»

## 5 Conversion timing

One conversion takes 64 periods of CLK, numbered 0 to 63. The S/H acquires on phi2 of clocks 62, 63 and 0 to 43 and samples at the end of clock 43. Clocks 44 to 61 hold nine doublings of two clocks each, clock 62 gives the tenth decision, and CODE and VALID update at the rising edge of clock 0 of the next frame, 20 clocks (5 us) after the sampling instant. VALID is high for one clock period. After reset the count starts at clock 40, so the first code comes 24 clocks after reset. The timing is summarised in the following table.

| Clocks | S/H | MX2 | Comparators |
|---|---|---|---|
| 62, 63, 0 to 43 | acquires, samples at the end of 43 | OTA2 held in reset | decide on Y1 at clock 62 (tenth decision) |
| 44 to 61, even | holds Y1 (P1 and P2) | samples Y1, then transfers with subtraction | decide on Y1 in P1 |
| 44 to 61, odd | takes the residue (P3 and P4) | samples Y1 again, then redistributes | idle |

With D the sum of d(k) 2^(10-k), CODE = (D + 1024) >> 1. That mapping reads only the lower threshold of the tenth decision, so code n spans inputs from n - 0.25 to n + 0.75 LSB above the floor mapping, a fixed offset of a quarter LSB. Inputs beyond full scale convert to 0 or 1023.

## 6 Linearity

«FILL linearity»

## 7 Spectrum

«FILL spectrum»

## 8 Power

«FILL power»

## 9 Drawn stage

The multiply-by-two stage (OTA2, its 28 switches, Cs and Cf) is drawn in Magic from the kit's device generators by layout/mx2.tcl. Cs and Cf are four 11 um MIM units each, in a common-centroid array inside a ring of dummy units. Each switch and its twin are mirrored about the stage's axis, and the OTA's input pair and CMFB pairs are common-centroid. The stage covers 97 548 um2 with 3 906 fF of wiring capacitance, and passes DRC in the kit's KLayout deck and in Magic's full rules, and LVS against its schematic (`signoff run signoff/mx2.toml`). The converter's benches simulate its extracted netlist.

![MX2 stage](mx2_layout.png)

## 10 Test bus and power-up

The test bus shows the signals in the following table on TBP and TBN. SEL is applied only in acquisition, away from the last acquisition clock and clock 62.

| SEL | TBP | TBN |
|---|---|---|
| 00 | VSSA | VSSA |
| 01 | Y2P (residue) | Y2N |
| 10 | Y1P (S/H output) | Y1N |
| 11 | VCMO | VCMI |

Each bus pin sits behind about 400 kohm of res_high_po and may carry at most 10 pF of pad, protection and probe. A selected bus then loads the residue and the taps by at most 2 uA and changes no code, and the pins settle with a time constant of about 4 us. The bus shows levels, and residues with the clock slowed down.

No input, reference or clock pin may rise above VDDA + 0.3 V, because the p+ junctions of the PMOS switches at VREFP and at the input would forward-bias into their n-wells. Ramp those pins with VDDA or after it.

«FILL not verified»

