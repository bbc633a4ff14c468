* ------------------------------------------------------------------
* phasegen.spice  non-overlapping phases, enable gating, reference decode
* ------------------------------------------------------------------

* ================================================================== gates
* Logic runs on standard 1.8 V devices at minimum length. Widths are
* set per instance.

.subckt phasegen_inv A Y VDDA VSSA params: wn=0.42 wp=1
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ set per instance
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ about 2.4x nfet for equal edges
.ends phasegen_inv

.subckt phasegen_nand2 A B Y VDDA VSSA params: wn=0.84 wp=0.84
XMN1 Y   A mid VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMN2 mid B VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMP1 Y   A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, one enough
XMP2 Y   B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, one enough
.ends phasegen_nand2

.subckt phasegen_nand3 A B C Y VDDA VSSA params: wn=1.26 wp=0.84
XMN1 Y    A mid1 VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ stack of three, tripled
XMN2 mid1 B mid2 VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ stack of three, tripled
XMN3 mid2 C VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ stack of three, tripled
XMP1 Y    A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, one enough
XMP2 Y    B VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, one enough
XMP3 Y    C VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ parallel, one enough
.ends phasegen_nand3

.subckt phasegen_nor2 A B Y VDDA VSSA params: wn=0.42 wp=2
XMN1 Y   A VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel, one enough
XMN2 Y   B VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ parallel, one enough
XMP1 mid A VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ series pair, doubled
XMP2 Y   B mid  VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ series pair, doubled
.ends phasegen_nor2

* Y = not (A1 A2 + B1 B2)
.subckt phasegen_aoi22 A1 A2 B1 B2 Y VDDA VSSA params: wn=0.84 wp=2
XMN1 Y   A1 mida VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMN2 mida A2 VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMN3 Y   B1 midb VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMN4 midb B2 VSSA VSSA sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ series pair, doubled
XMP1 top A1 VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two in series, doubled
XMP2 top A2 VDDA VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two in series, doubled
XMP3 Y   B1 top  VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two in series, doubled
XMP4 Y   B2 top  VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ two in series, doubled
.ends phasegen_aoi22

* RC delay, timed on the falling edge. Poly and MIM spread less over
* the corners than gate delay, and a falling ramp into the first
* inverter spreads less than a rising one.
.subckt phasegen_rcdelay A Y VDDA VSSA params: rlength=50 cside=7
XR  A ramp VSSA sky130_fd_pr__res_high_po w=0.35 l={rlength}                $ narrowest poly, sets RC
XC  ramp VSSA sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}                 $ sets RC
XMAN mid ramp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near mid-supply
XMAP mid ramp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ threshold near mid-supply
XMBN Y mid VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ one gate load
XMBP Y mid VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ one gate load
.ends phasegen_rcdelay

* Long-channel inverter for the comparator strobe
.subckt phasegen_delay A Y VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long channel sets delay
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising edge sets the strobe
.ends phasegen_delay

* Static latch, transparent while G is high. The input gate overdrives
* the long keeper, so it is driven from a buffer inside the cell, and
* the enable pin sees one gate whatever cell drives it.
.subckt phasegen_latch D G GB Q QB VDDA VSSA
Xbuf1 D    dbar  VDDA VSSA phasegen_inv wn=0.42 wp=1  $ one gate on the pin
Xbuf2 dbar write VDDA VSSA phasegen_inv wn=1 wp=2.4   $ beats the keeper at ss_cold
XMTN write G  mem VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the feedback
XMTP write GB mem VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the feedback
XMFN QB mem VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives three gates
XMFP QB mem VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives three gates
XMKN mem QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMKP mem QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMON Q QB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static output
XMOP Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static output
.ends phasegen_latch

* Line driver pair from an active-low gate output G. YB trails Y by
* the small inverter only.
.subckt phasegen_driver G Y YB VDDA VSSA
XMN  Y  G VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 ns into 165 fF
XMP  Y  G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.3 ns into 165 fF
XMSN H  G VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fanout of four
XMSP H  G VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of four
XMBN YB H VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.3 ns into 165 fF
XMBP YB H VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.3 ns into 165 fF
.ends phasegen_driver

* ================================================================== phase generator
.subckt phasegen CLK ENACQ ENP2 ENP4 ENLAT ENP13 ENP1 ENCROSS DP DN
+ SHRST SHRSTB SHIN SHINB SHLOOP SHLOOPB SHLOOPX SHLOOPXB SHFB SHFBB MXRST MXRSTB
+ CSIN CSINB CSREFP CSREFPB CSREFN CSREFNB CSREFZ CSREFZB CSOUT CSOUTB
+ CFX CFOUT CFOUTB CFCM CFCMB LATCH VDDA VSSA

* clock input
* Node names are case-blind, so the buffered clock must not be called
* clk: it would be the CLK pin, and the two inverters a latch on it.
Xclkb CLK clkb VDDA VSSA phasegen_inv wn=0.84 wp=2   $ drives one NOR and one inverter
Xclk  clkb clock VDDA VSSA phasegen_inv wn=0.84 wp=2 $ drives one NOR

* cross-coupled core
* Each early phase starts only after the other main phase has been low
* for the length of its feedback chain, which sets the non-overlap.
Xstart1 clkb back2 phi1e VDDA VSSA phasegen_nor2 wn=0.84 wp=3 $ four gate loads
Xstart2 clock back1 phi2e VDDA VSSA phasegen_nor2 wn=0.84 wp=3 $ four gate loads

* early-to-main delay
Xlead1 phi1e lead1 VDDA VSSA phasegen_rcdelay rlength=36 cside=6 $ lead over 1.5 ns at every corner
Xlead2 phi2e lead2 VDDA VSSA phasegen_rcdelay rlength=36 cside=6 $ lead over 1.5 ns at every corner

* main phases
* The main phase is the OR of the early one and its delayed copy, so it
* rises with the early phase and falls one lead delay after it.
Xmain1n phi1e lead1 phi1n VDDA VSSA phasegen_nor2 wn=0.84 wp=3 $ drives the phase buffer
Xmain1  phi1n phi1 VDDA VSSA phasegen_inv wn=1.5 wp=3.5      $ eight gate loads
Xmain2n phi2e lead2 phi2n VDDA VSSA phasegen_nor2 wn=0.84 wp=3 $ drives the phase buffer
Xmain2  phi2n phi2 VDDA VSSA phasegen_inv wn=1.5 wp=3.5      $ eight gate loads

* non-overlap feedback
Xgap1  phi1  back1 VDDA VSSA phasegen_rcdelay rlength=54 cside=7 $ gap over 3 ns at every corner
Xgap2  phi2  back2 VDDA VSSA phasegen_rcdelay rlength=54 cside=7 $ gap over 3 ns at every corner

* strobe delay, phi1 side only
Xstrobe phi1 strobe VDDA VSSA phasegen_delay $ LATCH 0.4 ns after the last phi1 line

* ================================================================== enable latches
* Enables for phi2 lines are open while phi1 is high, those for phi1
* lines while phi2 is high, so no enable moves while its phase is on.
Xlacq ENACQ phi1 phi1n acq  acqb VDDA VSSA phasegen_latch
Xlp2  ENP2  phi1 phi1n p2   p2b  VDDA VSSA phasegen_latch
Xlp4  ENP4  phi1 phi1n p4   p4b  VDDA VSSA phasegen_latch
Xllat ENLAT phi1 phi1n lat  latb VDDA VSSA phasegen_latch
Xlx   ENCROSS phi1 phi1n cross crossb VDDA VSSA phasegen_latch
Xlp13 ENP13 phi2 phi2n p13  p13b VDDA VSSA phasegen_latch
Xlp1  ENP1  phi2 phi2n p1   p1b  VDDA VSSA phasegen_latch

* static enable terms, acq or p4 and p2 or p4
Xsample acqb p4b sample VDDA VSSA phasegen_nand2 wn=0.84 wp=0.84 $ static, two gate loads
Xp2or4  p2b  p4b p2or4  VDDA VSSA phasegen_nand2 wn=0.84 wp=0.84 $ static, one gate load

* ================================================================== reference decode
* (1,1) is +1, (0,0) is -1, and (0,1) or the bubble (1,0) is 0.
Xdpn  DP DN    dposn VDDA VSSA phasegen_nand2 wn=0.84 wp=0.84 $ light comparator load
Xdpos dposn    dpos  VDDA VSSA phasegen_inv   wn=0.42 wp=1   $ static, minimum
Xdneg DP DN    dneg  VDDA VSSA phasegen_nor2  wn=0.42 wp=1.5  $ light comparator load
Xdz   dpos dneg dzero VDDA VSSA phasegen_nor2 wn=0.42 wp=1.5 $ static, minimum

* ================================================================== switch lines
* Every line is one gate from its phase, then the same driver pair, so
* the phase edges reach all lines with the same delay. Gates are sized
* to drive one driver pair in about 0.1 ns.

* sample-and-hold
Xgshrst phi2e sample shrstn VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdshrst shrstn SHRST SHRSTB VDDA VSSA phasegen_driver
Xgshin  phi2 acq shinn VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdshin  shinn SHIN SHINB VDDA VSSA phasegen_driver
* The first doubling's residue is sampled crossed, every later one
* straight, which reverses the loop once and cancels the OTA offsets.
Xgshlp  phi2 p4 crossb shloopn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdshlp  shloopn SHLOOP SHLOOPB VDDA VSSA phasegen_driver
Xgshlx  phi2 p4 cross shloopxn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdshlx  shloopxn SHLOOPX SHLOOPXB VDDA VSSA phasegen_driver

* SHFB opens only while phi1 is low and sampling is enabled. Its gate
* output is active high, so the driver outputs are swapped.
Xgshfb  phi1n sample shfbon VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdshfb  shfbon SHFBB SHFB VDDA VSSA phasegen_driver

* multiply-by-two stage
* MX_RST also holds OTA2 in reset on phi2 in acquisition, where it has
* no feedback network and would otherwise swing Y2 to the rails.
Xgmxrst phi1e p13 phi2e acq mxrstn VDDA VSSA phasegen_aoi22 wn=1 wp=2
Xdmxrst mxrstn MXRST MXRSTB VDDA VSSA phasegen_driver
Xgcsin  phi1 p13 csinn VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdcsin  csinn CSIN CSINB VDDA VSSA phasegen_driver
Xgcsrp  phi2 p2 dpos  csrefpn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdcsrp  csrefpn CSREFP CSREFPB VDDA VSSA phasegen_driver
Xgcsrn  phi2 p2 dneg  csrefnn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdcsrn  csrefnn CSREFN CSREFNB VDDA VSSA phasegen_driver
Xgcsrz  phi2 p2 dzero csrefzn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdcsrz  csrefzn CSREFZ CSREFZB VDDA VSSA phasegen_driver
Xgcsout phi2 p4 csoutn VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdcsout csoutn CSOUT CSOUTB VDDA VSSA phasegen_driver
Xgcfout phi2 p2 cfoutn VDDA VSSA phasegen_nand2 wn=1 wp=1
Xdcfout cfoutn CFOUT CFOUTB VDDA VSSA phasegen_driver
Xgcfcm  phi1 p13 phi2 p4 cfcmn VDDA VSSA phasegen_aoi22 wn=1 wp=2
Xdcfcm  cfcmn CFCM CFCMB VDDA VSSA phasegen_driver

* CFX drives NMOS gates only
Xgcfx   phi1 p1 phi2e p2or4 cfxn VDDA VSSA phasegen_aoi22 wn=1 wp=2
Xdcfx   cfxn CFX VDDA VSSA phasegen_inv wn=1 wp=2.4 $ as the driver pair

* comparator strobe
* LATCH waits for a short delay after phi1, so it rises after every
* phi1 line has opened, and falls as soon as phi1 rises.
Xglat   lat phi1n strobe latchn VDDA VSSA phasegen_nand3 wn=1.5 wp=1
Xdlat   latchn LATCH VDDA VSSA phasegen_inv wn=1 wp=2.4 $ two comparator clocks

.ends phasegen
