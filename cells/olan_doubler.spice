* ------------------------------------------------------------------
* olan_doubler.spice  converter top, analog part
* ------------------------------------------------------------------
* The controller (rtl/controller.sv) drives the ENxx enables and the
* registered test-bus selects, and reads DP and DN.
.subckt olan_doubler VINP VINN VREFP VREFN IBIAS CLK
+ ENACQ ENP2 ENP4 ENLAT ENP13 ENP1 ENCROSS SELA0 SELA1 DP DN TBP TBN VDDA VSSA

* ---------------------------------------------------------- blocks
XBIAS IBIAS VREFP VREFN VCMI VCMO VTHP VTHN IB1 IB2 IB3 IB4 VDDA VSSA bias

XSHA VINP VINN Y2P Y2N Y1P Y1N VCMI VCMO IB1
+ SHRST SHRSTB SHIN SHINB SHLOOP SHLOOPB SHLOOPX SHLOOPXB SHFB SHFBB VDDA VSSA sha

XMX2 Y1P Y1N Y2P Y2N VREFP VREFN VCMI VCMO IB2
+ MXRST MXRSTB CSIN CSINB CSREFP CSREFPB CSREFN CSREFNB CSREFZ CSREFZB
+ CSOUT CSOUTB CFX CFOUT CFOUTB CFCM CFCMB VDDA VSSA mx2

* threshold +Vref/4 gives DP, -Vref/4 (taps swapped) gives DN
XCMPP Y1P Y1N VTHP VTHN LATCH DP DPB IB3 VDDA VSSA comparator
XCMPN Y1P Y1N VTHN VTHP LATCH DN DNB IB4 VDDA VSSA comparator

XPG CLK ENACQ ENP2 ENP4 ENLAT ENP13 ENP1 ENCROSS DP DN
+ SHRST SHRSTB SHIN SHINB SHLOOP SHLOOPB SHLOOPX SHLOOPXB SHFB SHFBB
+ MXRST MXRSTB CSIN CSINB CSREFP CSREFPB CSREFN CSREFNB CSREFZ CSREFZB
+ CSOUT CSOUTB CFX CFOUT CFOUTB CFCM CFCMB LATCH VDDA VSSA phasegen

XTB SELA0 SELA1 Y2P Y2N Y1P Y1N VCMO VCMI TBP TBN VDDA VSSA testbus

* ---------------------------------------------------------- wire loads
* residue, sample and levels
XW1  Y1P VSSA wire
XW2  Y1N VSSA wire
XW3  Y2P VSSA wire
XW4  Y2N VSSA wire
XW5  VCMI VSSA wire
XW6  VCMO VSSA wire
XW7  VTHP VSSA wire
XW8  VTHN VSSA wire
XW9  IB1 VSSA wire
XW10 IB2 VSSA wire
XW11 IB3 VSSA wire
XW12 IB4 VSSA wire
XW13 VINP VSSA wire
XW14 VINN VSSA wire
XW15 VREFP VSSA wire
XW16 VREFN VSSA wire
XW17 TBP VSSA wire
XW18 TBN VSSA wire
XW19 IBIAS VSSA wire

* decisions and clocks
XW20 DP VSSA wire
XW21 DN VSSA wire
XW22 DPB VSSA wire
XW23 DNB VSSA wire
XW24 LATCH VSSA wire
XW25 CLK VSSA wire
XW26 ENACQ VSSA wire
XW27 ENP2 VSSA wire
XW28 ENP4 VSSA wire
XW29 ENLAT VSSA wire
XW30 ENP13 VSSA wire
XW31 ENP1 VSSA wire
XW32 SELA0 VSSA wire
XW33 SELA1 VSSA wire
XW34 ENCROSS VSSA wire

* switch lines
XW40 SHRST VSSA wire
XW41 SHRSTB VSSA wire
XW42 SHIN VSSA wire
XW43 SHINB VSSA wire
XW44 SHLOOP VSSA wire
XW45 SHLOOPB VSSA wire
XW46 SHFB VSSA wire
XW47 SHFBB VSSA wire
XW48 MXRST VSSA wire
XW49 MXRSTB VSSA wire
XW50 CSIN VSSA wire
XW51 CSINB VSSA wire
XW52 CSREFP VSSA wire
XW53 CSREFPB VSSA wire
XW54 CSREFN VSSA wire
XW55 CSREFNB VSSA wire
XW56 CSREFZ VSSA wire
XW57 CSREFZB VSSA wire
XW58 CSOUT VSSA wire
XW59 CSOUTB VSSA wire
XW60 CFX VSSA wire
XW61 CFOUT VSSA wire
XW62 CFOUTB VSSA wire
XW63 CFCM VSSA wire
XW64 CFCMB VSSA wire
XW65 SHLOOPX VSSA wire
XW66 SHLOOPXB VSSA wire
.ends olan_doubler
