* ------------------------------------------------------------------
* ota.spice  two-stage fully differential OTA with CMFB
* ------------------------------------------------------------------
* OUTP - OUTN = +A0 (INP - INN): feedback returns OUTP to INN and OUTN to INP.
* Sizing reasons sit on the comment line above each device, because Netgen
* reads an inline comment as device parameters.
.subckt ota INP INN OUTP OUTN VCMO IBIAS RST RSTB VDDA VSSA

* ------------------------------------------------------------------ bias
* PMOS current units are w=8 l=1.9 at 2.5 uA and NMOS units w=3.2 l=3 at 5 uA.
* Long NMOS units keep the current mismatch, which the CMFB and the input pair
* must absorb, small. Larger PMOS units would match better, but IBIAS charges
* the gates of all 46 from 10 uA, and w=16 l=3.8 slowed the start-up to 1.6 us.
* Lengths stay off 2 and 4 um, the model bin edges where the ss corner warns of
* a negative eta0.
* IBIAS diode, 10 uA sunk by the bias block
XMPB   IBIAS IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=4 mult=4  ad=2.32  as=2.32  pd=16.58 ps=16.58

* Sink reference: a full-scale copy of one folded branch. The replica input
* pair sits at the real input common mode, so the sinks follow the tail current
* and lose it with the tail when the inputs leave their range.
* fixed branch current, 20 uA
XMPF   VBN   IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=8 mult=8  ad=2.32  as=2.32  pd=16.58 ps=16.58
* replica tail, 20 uA at the tail's drain voltage
XMPR   RT    IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=8 mult=8  ad=2.32  as=2.32  pd=16.58 ps=16.58
* replica input halves, half the input device
XMRP   RF    INP   RT    VDDA sky130_fd_pr__pfet_01v8_lvt w=32  l=1        ad=9.28  as=9.28  pd=64.58 ps=64.58
XMRN   RF    INN   RT    VDDA sky130_fd_pr__pfet_01v8_lvt w=32  l=1        ad=9.28  as=9.28  pd=64.58 ps=64.58
* replica cascode at the main cascode's current density, so both sink drains match
XMNR1  VBN   VBNC  RF    VSSA sky130_fd_pr__nfet_01v8     w=6   l=0.9 m=2 mult=2  ad=1.74  as=1.74  pd=12.58 ps=12.58
* replica sink, 40 uA, as the main sink
XMNR2  RF    VBN   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3   m=8 mult=8  ad=0.928 as=0.928 pd=6.98  ps=6.98

* Plain reference for the CMFB tails and the bias branches, independent of the inputs
* 20 uA from the IBIAS mirror, doubled against mismatch of the CMFB tail current
XMPQ   VBQ   IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=8 mult=8  ad=2.32  as=2.32  pd=16.58 ps=16.58
* cascode copy, equal drain voltage for the NMOS units
XMNQ1  VBQ   VBNC  QF    VSSA sky130_fd_pr__nfet_01v8     w=6   l=0.9 m=2 mult=2  ad=1.74  as=1.74  pd=12.58 ps=12.58
* four NMOS units at 5 uA
XMNQ2  QF    VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3   m=4 mult=4  ad=0.928 as=0.928 pd=6.98  ps=6.98

* NMOS cascode bias: diode over 0.35 V of res_high_po, folding node at about 0.33 V
XMPB2  VBNC  IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=2 mult=2  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMNR3  VBNC  VBNC  NCS   VSSA sky130_fd_pr__nfet_01v8     w=6   l=0.9      ad=1.74  as=1.74  pd=12.58 ps=12.58
XRNCS  NCS   VSSA  VSSA sky130_fd_pr__res_high_po w=0.35 l=70

* PMOS cascode bias: 0.3 V across the top sources. An lvt diode keeps the gate
* well above ground at ss, -40 C and 1.62 V.
XMNB3  VBPC  VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98
XMPR3  VBPC  VBPC  PCS   VDDA sky130_fd_pr__pfet_01v8_lvt w=16  l=1        ad=4.64  as=4.64  pd=32.58 ps=32.58
XRPCS  VDDA  PCS   VSSA sky130_fd_pr__res_high_po w=0.35 l=60

* output load bias, one 5 uA unit of the load
XMNB4  VBL   VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98
XMPB4  VBL   VBL   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=7   l=1        ad=2.03  as=2.03  pd=14.58 ps=14.58

* ------------------------------------------------------------------ first stage
* tail, 40 uA
XMPT   TAIL  IBIAS VDDA  VDDA sky130_fd_pr__pfet_01v8     w=8   l=1.9 m=16 mult=16 ad=2.32  as=2.32  pd=16.58 ps=16.58
* input pair, 64 um2 a side for about 1.4 mV of threshold spread
XM1P   FP    INP   TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=64  l=1   nf=8 ad=9.28  as=11.6  pd=66.32 ps=82.9
XM1N   FN    INN   TAIL  VDDA sky130_fd_pr__pfet_01v8_lvt w=64  l=1   nf=8 ad=9.28  as=11.6  pd=66.32 ps=82.9
* folding sinks, 40 uA, long for output resistance
XMSP   FP    VBN   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3   m=8 mult=8  ad=0.928 as=0.928 pd=6.98  ps=6.98
XMSN   FN    VBN   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3   m=8 mult=8  ad=0.928 as=0.928 pd=6.98  ps=6.98
* NMOS cascodes, 20 uA
XMCNP  O1P   VBNC  FP    VSSA sky130_fd_pr__nfet_01v8     w=6   l=0.9 m=2 mult=2  ad=1.74  as=1.74  pd=12.58 ps=12.58
XMCNN  O1N   VBNC  FN    VSSA sky130_fd_pr__nfet_01v8     w=6   l=0.9 m=2 mult=2  ad=1.74  as=1.74  pd=12.58 ps=12.58
* PMOS cascodes, lvt for headroom at 1.62 V
XMCPP  O1P   VBPC  TP    VDDA sky130_fd_pr__pfet_01v8_lvt w=16  l=1   m=2 mult=2  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMCPN  O1N   VBPC  TN    VDDA sky130_fd_pr__pfet_01v8_lvt w=16  l=1   m=2 mult=2  ad=4.64  as=4.64  pd=32.58 ps=32.58
* top sources, 20 uA, twice the CMFB mirror input, long for matching
XMTP   TP    DO    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=12  l=1    m=2 mult=2  ad=3.48  as=3.48  pd=24.58 ps=24.58
XMTN   TN    DO    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=12  l=1    m=2 mult=2  ad=3.48  as=3.48  pd=24.58 ps=24.58

* ------------------------------------------------------------------ reset short
* lvt gate across the Miller nodes, a few kohm against megohms of stage output
XMSWN  O1P   RST   O1N   VSSA sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSWP  O1P   RSTB  O1N   VDDA sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35     ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------ output stage
* common source, 120 uA for 65 degrees in S/H hold with the test bus on
XM2P   OUTP  O1P   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=23  l=0.5 nf=4 ad=3.335 as=5.002 pd=24.16 ps=36.24
XM2N   OUTN  O1N   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=23  l=0.5 nf=4 ad=3.335 as=5.002 pd=24.16 ps=36.24
* loads, 24 units of 5 uA, saturated to 1.35 V at 1.62 V
XMLP   OUTP  VBL   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=7   l=1   m=24 mult=24 ad=2.03  as=2.03  pd=14.58 ps=14.58
XMLN   OUTN  VBL   VDDA  VDDA sky130_fd_pr__pfet_01v8     w=7   l=1   m=24 mult=24 ad=2.03  as=2.03  pd=14.58 ps=14.58

* ------------------------------------------------------------------ Miller compensation
* Rz about 3 kohm puts the zero near 90 MHz; more trades ss gain margin for ff phase margin
XRZP   O1P   ZP    VSSA sky130_fd_pr__res_high_po w=1    l=8
XRZN   O1N   ZN    VSSA sky130_fd_pr__res_high_po w=1    l=8
* Cc about 0.6 pF. At 1.1 pF the slower P2 settling gave 0.033 % gain error at ss_cold.
XCCP   ZP    OUTP  sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCCN   ZN    OUTN  sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

* ------------------------------------------------------------------ CMFB sense
* Each output is divided by 10 toward the outputs' own midpoint VM, which leaves
* VCMO a gate-only load and keeps the pairs linear over 0.45 to 1.35 V. R1 is
* 540 kohm and R2 61 kohm. C1 of about 200 fF and C2 of 1.65 pF hold the ratio at
* high frequency, and C1 is large against the pair's gate so that the common
* mode reaches the pairs without a pole near the common-mode crossover.
XR1P   OUTP  AP    VSSA sky130_fd_pr__res_high_po w=0.35 l=540
XR2P   AP    VM    VSSA sky130_fd_pr__res_high_po w=0.35 l=60
XR2N   VM    AN    VSSA sky130_fd_pr__res_high_po w=0.35 l=60
XR1N   AN    OUTN  VSSA sky130_fd_pr__res_high_po w=0.35 l=540
XC1P   OUTP  AP    sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2P   AP    VM    sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC2N   VM    AN    sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XC1N   OUTN  AN    sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* ------------------------------------------------------------------ CMFB pairs
* Two balanced pairs, each a divided output against VCMO, split tails of 5 uA
* and about 1 kohm of degeneration, which raises the common-mode gain that the
* current errors of the first stage are divided by. Lvt devices keep the drains
* clear of triode at ss, -40 C and 1.62 V, and their area is for matching.
XMCA1  DO    AP    SA1   VSSA sky130_fd_pr__nfet_01v8_lvt w=4   l=1.4      ad=1.16  as=1.16  pd=8.58  ps=8.58
XMCA2  DR    VCMO  SA2   VSSA sky130_fd_pr__nfet_01v8_lvt w=4   l=1.4      ad=1.16  as=1.16  pd=8.58  ps=8.58
XRSA   SA1   SA2   VSSA sky130_fd_pr__res_high_po w=0.35 l=1
XMTA1  SA1   VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98
XMTA2  SA2   VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98
XMCB1  DO    AN    SB1   VSSA sky130_fd_pr__nfet_01v8_lvt w=4   l=1.4      ad=1.16  as=1.16  pd=8.58  ps=8.58
XMCB2  DR    VCMO  SB2   VSSA sky130_fd_pr__nfet_01v8_lvt w=4   l=1.4      ad=1.16  as=1.16  pd=8.58  ps=8.58
XRSB   SB1   SB2   VSSA sky130_fd_pr__res_high_po w=0.35 l=1
XMTB1  SB1   VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98
XMTB2  SB2   VBQ   VSSA  VSSA sky130_fd_pr__nfet_01v8     w=3.2 l=3        ad=0.928 as=0.928 pd=6.98  ps=6.98

* ------------------------------------------------------------------ CMFB mirror
* The mirror input copies a top source and its cascode, so the 1:2 ratio holds
* at the top sources' own drain voltage. DR gets the same load for balance.
* Longer devices would match better, but their gate capacitance on DO costs the
* common-mode margin at ff_hot.
XMDOC  DO    VBPC  XDO   VDDA sky130_fd_pr__pfet_01v8_lvt w=16  l=1        ad=4.64  as=4.64  pd=32.58 ps=32.58
XMDOM  XDO   DO    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=12  l=1         ad=3.48  as=3.48  pd=24.58 ps=24.58
XMDRC  DR    VBPC  XDR   VDDA sky130_fd_pr__pfet_01v8_lvt w=16  l=1        ad=4.64  as=4.64  pd=32.58 ps=32.58
XMDRM  XDR   DR    VDDA  VDDA sky130_fd_pr__pfet_01v8     w=12  l=1         ad=3.48  as=3.48  pd=24.58 ps=24.58

.ends ota
