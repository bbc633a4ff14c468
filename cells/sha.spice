* ------------------------------------------------------------------
* sha.spice  flip-around sample-and-hold with OTA1
* ------------------------------------------------------------------
* OTA polarity: OUTP - OUTN = +A (INP - INN), so the capacitor that
* reproduces OUTP sits on INN.  Side a carries the positive signal.
.subckt sha VINP VINN RESP RESN OUTP OUTN VCMI VCMO IBIAS
+ SHRST SHRSTB SHIN SHINB SHLOOP SHLOOPB SHLOOPX SHLOOPXB SHFB SHFBB VDDA VSSA

* amplifier
XOTA XP XN OUTP OUTN VCMO IBIAS SHRST SHRSTB VDDA VSSA ota
XWXP XP VSSA wire
XWXN XN VSSA wire

* hold capacitors, 1 pF a side: kT/C and the sampling budget
XCHA XN BA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCHB XP BB sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* input sampling, bottom plate
XMINA  VINP SHIN  BA VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIPA  VINP SHINB BA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMINB  VINN SHIN  BB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIPB  VINN SHINB BB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* residue sampling from the doubler
XMLNA  RESP SHLOOP  BA VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLPA  RESP SHLOOPB BA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMLNB  RESN SHLOOP  BB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLPB  RESN SHLOOPB BB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* residue sampling crossed, first doubling only
* Sized as the straight pair, so the two loop paths inject alike and
* the loop offsets of the two frames cancel.
XMXNA  RESN SHLOOPX  BA VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXPA  RESN SHLOOPXB BA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMXNB  RESP SHLOOPX  BB VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMXPB  RESP SHLOOPXB BB VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58

* hold feedback; in the loop, so twice the sampling width
XMFNA  BA SHFB  OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFPA  BA SHFBB OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFNB  BB SHFB  OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFPB  BB SHFBB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* summing-node reset at 0.6 V, NMOS alone; minimal, because its charge
* splits through the signal-dependent resistance of SH_IN or SH_LOOP
XMRA   XN SHRST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB   XP SHRST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output short during reset, mid-rail
XMSN   OUTP SHRST  OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMSP   OUTP SHRSTB OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9  as=2.9  pd=20.58 ps=20.58
.ends sha
