* ------------------------------------------------------------------
* mx2.spice  ratio-independent multiply-by-two with OTA2
* ------------------------------------------------------------------
* Side a (capacitors on INN of the OTA) drives OUTP.  Cs bottom plates
* are SA/SB, Cf top plates FA/FB and bottom plates GA/GB.
.subckt mx2 INP INN OUTP OUTN VREFP VREFN VCMI VCMO IBIAS
+ MXRST MXRSTB CSIN CSINB CSREFP CSREFPB CSREFN CSREFNB CSREFZ CSREFZB
+ CSOUT CSOUTB CFX CFOUT CFOUTB CFCM CFCMB VDDA VSSA

* amplifier
XOTA XP XN OUTP OUTN VCMO IBIAS MXRST MXRSTB VDDA VSSA ota

* Cs and Cf, 1 pF a side; the gain does not rest on their ratio.
* Four 11 um units each, as drawn in the common-centroid array.
XCSA1 XN SA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSA2 XN SA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSA3 XN SA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSA4 XN SA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSB1 XP SB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSB2 XP SB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSB3 XP SB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCSB4 XP SB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFA1 FA GA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFA2 FA GA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFA3 FA GA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFA4 FA GA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFB1 FB GB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFB2 FB GB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFB3 FB GB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFB4 FB GB sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* CS_IN: Cs samples the S/H output
XMINA  INP CSIN  SA VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIPA  INP CSINB SA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMINB  INN CSIN  SB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIPB  INN CSINB SB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* CS_REF, d = +1: a to VREFP, b to VREFN
XMRPA  VREFP CSREFPB SA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMRPB  VREFN CSREFP  SB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* CS_REF, d = -1: a to VREFN, b to VREFP
XMRNA  VREFN CSREFN  SA VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRNB  VREFP CSREFNB SB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* CS_REF, d = 0: bottoms shorted near 0.9 V
XMRZN  SA CSREFZ  SB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRZP  SA CSREFZB SB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* CS_OUT: Cs flipped to the output in P4, inside the loop
XMONA  SA   CSOUT  OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOPA  SA   CSOUTB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMONB  SB   CSOUT  OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOPB  SB   CSOUTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CF_X: Cf top to the summing node at 0.6 V, inside the loop.  Kept
* minimal: its channel charge splits through the signal-dependent
* resistance of CF_OUT, and a wider switch gave 0.2 % gain error.
XMXA   FA CFX XN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXB   FB CFX XP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CF_OUT: Cf bottom to the output in P2, inside the loop
XMFNA  GA CFOUT  OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFPA  GA CFOUTB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFNB  GB CFOUT  OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFPB  GB CFOUTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CF_CM: Cf bottom parked at VCMO
XMCNA  GA CFCM  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCPA  GA CFCMB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMCNB  GB CFCM  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCPB  GB CFCMB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* MX_RST: summing nodes to 0.6 V, NMOS alone; minimal for the same
* reason, since Cs hangs on CS_IN while it opens
XMRA   XN MXRST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB   XP MXRST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MX_RST: output short, mid-rail
XMSN   OUTP MXRST  OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSP   OUTP MXRSTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
.ends mx2
