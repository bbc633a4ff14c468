OTA DC loop gain and phase margins in its feedback networks
* ------------------------------------------------------------------
* ota_loop.sp  OTA stability and DC loop gain in its networks
* ------------------------------------------------------------------
.include $ROOT/cells/sha.spice
.include $ROOT/cells/mx2.spice
.option num_threads=1 klu

* ------------------------------------------------------------------ surroundings
* transmission gate, on with ON high and ONB low
.subckt tg A B ON ONB VDDA VSSA
XN A ON  B VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP A ONB B VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends tg

* Bias block, both comparators, test bus with 10 pF pads and the wire loads of
* Y1, Y2, VCMI and VCMO, as around the stages on the chip. Each copy has its
* own references and bias current, so no AC excitation leaks between copies.
.subckt env Y1P Y1N Y2P Y2N VCMI VCMO VREFP VREFN IB1 IB2 SELA0 SELA1 VDDA VSSA
Vrp    RP0 VSSA 1.3
Rrp    RP0 VREFP 10
Crp    VREFP VSSA 1n
Vrn    RN0 VSSA 0.5
Rrn    RN0 VREFN 10
Crn    VREFN VSSA 1n
Iib    VSSA IBIAS 10u
Xbias  IBIAS VREFP VREFN VCMI VCMO VTHP VTHN IB1 IB2 IB3 IB4 VDDA VSSA bias
Xcmpp  Y1P Y1N VTHP VTHN VSSA DP DPB IB3 VDDA VSSA comparator
Xcmpn  Y1P Y1N VTHN VTHP VSSA DN DNB IB4 VDDA VSSA comparator
Xtb    SELA0 SELA1 Y2P Y2N Y1P Y1N VCMO VCMI TBP TBN VDDA VSSA testbus
Cpadp  TBP VSSA 10p
Cpadn  TBN VSSA 10p
Xw1    Y1P  VSSA wire
Xw2    Y1N  VSSA wire
Xw3    Y2P  VSSA wire
Xw4    Y2N  VSSA wire
Xw5    VCMI VSSA wire
Xw6    VCMO VSSA wire
Xw7    TBP  VSSA wire
Xw8    TBN  VSSA wire
.ends env

* plain levels for the open-loop copies, whose gain is read at 1 Hz
.subckt levels VCMI VCMO VREFP VREFN IB VSSA
Vcmi  VCMI VSSA 0.6
Vcmo  VCMO VSSA 0.9
Vrp   VREFP VSSA 1.3
Vrn   VREFN VSSA 0.5
Iib   IB VSSA 10u
.ends levels

* ------------------------------------------------------------------ supplies and excitations
Vdda  VDDA 0 {vdd}
Vssa  VSSA 0 0

* Masters for every copy: voltage and current at the loop break (MV, MI),
* open-loop input (MA), current into the CMFB mirror node (MD) and common-mode
* current into both outputs (MC).
Vmvp  MVP 0 dc 0 ac 0
Vmvn  MVN 0 dc 0 ac 0
Vmip  MIP 0 dc 0 ac 0
Vmin  MIN 0 dc 0 ac 0
Vma   MA  0 dc 0 ac 0
Vmd   MD  0 dc 0 ac 0
Vmc   MC  0 dc 0 ac 0

* ------------------------------------------------------------------ loops in their networks
* Each network is the sha and mx2 cells with their switch lines at the levels
* of the phase (P2 with d = +1, P4, and S/H hold in P1). The loop is broken at
* a switch inside it: the cell's own switch is held open and a copy outside
* joins the same two nets through the injection sources. That switch is CF_OUT
* in P2, CS_OUT in P4 and SH_FB in hold. Suffix d has the test bus off, s has
* it selected to the output under test (SEL = 01 for Y2, 10 for Y1).
*
* The summing nodes have no DC path but off switches, so a servo sets them
* through 100 Mohm from a node frozen by a 1e12 s RC. It holds the operating
* point in DC and injects nothing in AC. The S/H in hold during P2 gets the
* same servo, since its own loop is open in DC too. The servo swings 0.1 V
* at most, far beyond any offset, because with 2 V the DC solution at the
* cold slow corners settled with the outputs railed and the summing nodes
* driven out of the input range.
*
* The servo limits with x/(1+|x|) and not tanh. Its slope falls off as 1/x^2,
* so the solver still sees the loop when an iterate leaves the output a few
* millivolts off target. With tanh the slope vanished there, and gmin and
* source stepping failed at ff, 125 C, 1.62 V and at ss, -40 C, 1.62 V with
* passives low.
.param servo_swing = 0.1
.param servo_gain  = 5000
.func  soft_limit(x) {x/(1+abs(x))}

* MX2 in P2, test bus off
Xenv_p2d Y1P_p2d Y1N_p2d Y2P_p2d Y2N_p2d VCMI_p2d VCMO_p2d VRP_p2d VRN_p2d IB1_p2d IB2_p2d 0 0 VDDA VSSA env
Xsha_p2d VSSA VSSA Y2P_p2d Y2N_p2d Y1P_p2d Y1N_p2d VCMI_p2d VCMO_p2d IB1_p2d
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA sha
Xmx2_p2d Y1P_p2d Y1N_p2d Y2P_p2d Y2N_p2d VRP_p2d VRN_p2d VCMI_p2d VCMO_p2d IB2_p2d
+ 0 VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA 0 VDDA VDDA VSSA mx2
Xbkp_p2d Y2P_p2d OPA_p2d VDDA 0 VDDA VSSA tg
Xbkn_p2d Y2N_p2d ONA_p2d VDDA 0 VDDA VSSA tg
Evp_p2d  xmx2_p2d.ga OPA_p2d MVP 0 1
Evn_p2d  xmx2_p2d.gb ONA_p2d MVN 0 1
Gip_p2d  0 OPA_p2d MIP 0 1
Gin_p2d  0 ONA_p2d MIN 0 1
Gd_p2d   0 xmx2_p2d.xota.do MD 0 1
Gcp_p2d  0 Y2P_p2d MC 0 1
Gcn_p2d  0 Y2N_p2d MC 0 1
Bs_p2d   FS_p2d 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p2d)-V(Y2N_p2d)))
Rs_p2d   FS_p2d F_p2d 1
Cs_p2d   F_p2d 0 1e12
Bxp_p2d  SXP_p2d 0 V = 0.6 + V(F_p2d)/2
Bxn_p2d  SXN_p2d 0 V = 0.6 - V(F_p2d)/2
Rxp_p2d  SXP_p2d xmx2_p2d.xp 100Meg
Rxn_p2d  SXN_p2d xmx2_p2d.xn 100Meg
Bs_p2dh   FS_p2dh 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y1P_p2d)-V(Y1N_p2d)))
Rs_p2dh   FS_p2dh F_p2dh 1
Cs_p2dh   F_p2dh 0 1e12
Bxp_p2dh  SXP_p2dh 0 V = 0.6 + V(F_p2dh)/2
Bxn_p2dh  SXN_p2dh 0 V = 0.6 - V(F_p2dh)/2
Rxp_p2dh  SXP_p2dh xsha_p2d.xp 100Meg
Rxn_p2dh  SXN_p2dh xsha_p2d.xn 100Meg

* MX2 in P2, test bus on Y2
Xenv_p2s Y1P_p2s Y1N_p2s Y2P_p2s Y2N_p2s VCMI_p2s VCMO_p2s VRP_p2s VRN_p2s IB1_p2s IB2_p2s VDDA 0 VDDA VSSA env
Xsha_p2s VSSA VSSA Y2P_p2s Y2N_p2s Y1P_p2s Y1N_p2s VCMI_p2s VCMO_p2s IB1_p2s
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA sha
Xmx2_p2s Y1P_p2s Y1N_p2s Y2P_p2s Y2N_p2s VRP_p2s VRN_p2s VCMI_p2s VCMO_p2s IB2_p2s
+ 0 VDDA 0 VDDA VDDA 0 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA 0 VDDA VDDA VSSA mx2
Xbkp_p2s Y2P_p2s OPA_p2s VDDA 0 VDDA VSSA tg
Xbkn_p2s Y2N_p2s ONA_p2s VDDA 0 VDDA VSSA tg
Evp_p2s  xmx2_p2s.ga OPA_p2s MVP 0 1
Evn_p2s  xmx2_p2s.gb ONA_p2s MVN 0 1
Gip_p2s  0 OPA_p2s MIP 0 1
Gin_p2s  0 ONA_p2s MIN 0 1
Gd_p2s   0 xmx2_p2s.xota.do MD 0 1
Gcp_p2s  0 Y2P_p2s MC 0 1
Gcn_p2s  0 Y2N_p2s MC 0 1
Bs_p2s   FS_p2s 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p2s)-V(Y2N_p2s)))
Rs_p2s   FS_p2s F_p2s 1
Cs_p2s   F_p2s 0 1e12
Bxp_p2s  SXP_p2s 0 V = 0.6 + V(F_p2s)/2
Bxn_p2s  SXN_p2s 0 V = 0.6 - V(F_p2s)/2
Rxp_p2s  SXP_p2s xmx2_p2s.xp 100Meg
Rxn_p2s  SXN_p2s xmx2_p2s.xn 100Meg
Bs_p2sh   FS_p2sh 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y1P_p2s)-V(Y1N_p2s)))
Rs_p2sh   FS_p2sh F_p2sh 1
Cs_p2sh   F_p2sh 0 1e12
Bxp_p2sh  SXP_p2sh 0 V = 0.6 + V(F_p2sh)/2
Bxn_p2sh  SXN_p2sh 0 V = 0.6 - V(F_p2sh)/2
Rxp_p2sh  SXP_p2sh xsha_p2s.xp 100Meg
Rxn_p2sh  SXN_p2sh xsha_p2s.xn 100Meg

* MX2 in P4, test bus off
Xenv_p4d Y1P_p4d Y1N_p4d Y2P_p4d Y2N_p4d VCMI_p4d VCMO_p4d VRP_p4d VRN_p4d IB1_p4d IB2_p4d 0 0 VDDA VSSA env
Xsha_p4d VSSA VSSA Y2P_p4d Y2N_p4d Y1P_p4d Y1N_p4d VCMI_p4d VCMO_p4d IB1_p4d
+ VDDA 0 0 VDDA VDDA 0 0 VDDA 0 VDDA VDDA VSSA sha
Xmx2_p4d Y1P_p4d Y1N_p4d Y2P_p4d Y2N_p4d VRP_p4d VRN_p4d VCMI_p4d VCMO_p4d IB2_p4d
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Xbkp_p4d Y2P_p4d OPA_p4d VDDA 0 VDDA VSSA tg
Xbkn_p4d Y2N_p4d ONA_p4d VDDA 0 VDDA VSSA tg
Evp_p4d  xmx2_p4d.sa OPA_p4d MVP 0 1
Evn_p4d  xmx2_p4d.sb ONA_p4d MVN 0 1
Gip_p4d  0 OPA_p4d MIP 0 1
Gin_p4d  0 ONA_p4d MIN 0 1
Gd_p4d   0 xmx2_p4d.xota.do MD 0 1
Gcp_p4d  0 Y2P_p4d MC 0 1
Gcn_p4d  0 Y2N_p4d MC 0 1
Bs_p4d   FS_p4d 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p4d)-V(Y2N_p4d)))
Rs_p4d   FS_p4d F_p4d 1
Cs_p4d   F_p4d 0 1e12
Bxp_p4d  SXP_p4d 0 V = 0.6 + V(F_p4d)/2
Bxn_p4d  SXN_p4d 0 V = 0.6 - V(F_p4d)/2
Rxp_p4d  SXP_p4d xmx2_p4d.xp 100Meg
Rxn_p4d  SXN_p4d xmx2_p4d.xn 100Meg

* MX2 in P4, test bus on Y2
Xenv_p4s Y1P_p4s Y1N_p4s Y2P_p4s Y2N_p4s VCMI_p4s VCMO_p4s VRP_p4s VRN_p4s IB1_p4s IB2_p4s VDDA 0 VDDA VSSA env
Xsha_p4s VSSA VSSA Y2P_p4s Y2N_p4s Y1P_p4s Y1N_p4s VCMI_p4s VCMO_p4s IB1_p4s
+ VDDA 0 0 VDDA VDDA 0 0 VDDA 0 VDDA VDDA VSSA sha
Xmx2_p4s Y1P_p4s Y1N_p4s Y2P_p4s Y2N_p4s VRP_p4s VRN_p4s VCMI_p4s VCMO_p4s IB2_p4s
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Xbkp_p4s Y2P_p4s OPA_p4s VDDA 0 VDDA VSSA tg
Xbkn_p4s Y2N_p4s ONA_p4s VDDA 0 VDDA VSSA tg
Evp_p4s  xmx2_p4s.sa OPA_p4s MVP 0 1
Evn_p4s  xmx2_p4s.sb ONA_p4s MVN 0 1
Gip_p4s  0 OPA_p4s MIP 0 1
Gin_p4s  0 ONA_p4s MIN 0 1
Gd_p4s   0 xmx2_p4s.xota.do MD 0 1
Gcp_p4s  0 Y2P_p4s MC 0 1
Gcn_p4s  0 Y2N_p4s MC 0 1
Bs_p4s   FS_p4s 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p4s)-V(Y2N_p4s)))
Rs_p4s   FS_p4s F_p4s 1
Cs_p4s   F_p4s 0 1e12
Bxp_p4s  SXP_p4s 0 V = 0.6 + V(F_p4s)/2
Bxn_p4s  SXN_p4s 0 V = 0.6 - V(F_p4s)/2
Rxp_p4s  SXP_p4s xmx2_p4s.xp 100Meg
Rxn_p4s  SXN_p4s xmx2_p4s.xn 100Meg

* S/H in hold, MX2 sampling in P1, test bus off
Xenv_hd Y1P_hd Y1N_hd Y2P_hd Y2N_hd VCMI_hd VCMO_hd VRP_hd VRN_hd IB1_hd IB2_hd 0 0 VDDA VSSA env
Xsha_hd VSSA VSSA Y2P_hd Y2N_hd Y1P_hd Y1N_hd VCMI_hd VCMO_hd IB1_hd
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA VSSA sha
Xmx2_hd Y1P_hd Y1N_hd Y2P_hd Y2N_hd VRP_hd VRN_hd VCMI_hd VCMO_hd IB2_hd
+ VDDA 0 VDDA 0 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Xbkp_hd Y1P_hd OPA_hd VDDA 0 VDDA VSSA tg
Xbkn_hd Y1N_hd ONA_hd VDDA 0 VDDA VSSA tg
Evp_hd  xsha_hd.ba OPA_hd MVP 0 1
Evn_hd  xsha_hd.bb ONA_hd MVN 0 1
Gip_hd  0 OPA_hd MIP 0 1
Gin_hd  0 ONA_hd MIN 0 1
Gd_hd   0 xsha_hd.xota.do MD 0 1
Gcp_hd  0 Y1P_hd MC 0 1
Gcn_hd  0 Y1N_hd MC 0 1
Bs_hd   FS_hd 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y1P_hd)-V(Y1N_hd)))
Rs_hd   FS_hd F_hd 1
Cs_hd   F_hd 0 1e12
Bxp_hd  SXP_hd 0 V = 0.6 + V(F_hd)/2
Bxn_hd  SXN_hd 0 V = 0.6 - V(F_hd)/2
Rxp_hd  SXP_hd xsha_hd.xp 100Meg
Rxn_hd  SXN_hd xsha_hd.xn 100Meg

* S/H in hold, MX2 sampling in P1, test bus on Y1
Xenv_hs Y1P_hs Y1N_hs Y2P_hs Y2N_hs VCMI_hs VCMO_hs VRP_hs VRN_hs IB1_hs IB2_hs 0 VDDA VDDA VSSA env
Xsha_hs VSSA VSSA Y2P_hs Y2N_hs Y1P_hs Y1N_hs VCMI_hs VCMO_hs IB1_hs
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA VDDA VSSA sha
Xmx2_hs Y1P_hs Y1N_hs Y2P_hs Y2N_hs VRP_hs VRN_hs VCMI_hs VCMO_hs IB2_hs
+ VDDA 0 VDDA 0 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Xbkp_hs Y1P_hs OPA_hs VDDA 0 VDDA VSSA tg
Xbkn_hs Y1N_hs ONA_hs VDDA 0 VDDA VSSA tg
Evp_hs  xsha_hs.ba OPA_hs MVP 0 1
Evn_hs  xsha_hs.bb ONA_hs MVN 0 1
Gip_hs  0 OPA_hs MIP 0 1
Gin_hs  0 ONA_hs MIN 0 1
Gd_hs   0 xsha_hs.xota.do MD 0 1
Gcp_hs  0 Y1P_hs MC 0 1
Gcn_hs  0 Y1N_hs MC 0 1
Bs_hs   FS_hs 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y1P_hs)-V(Y1N_hs)))
Rs_hs   FS_hs F_hs 1
Cs_hs   F_hs 0 1e12
Bxp_hs  SXP_hs 0 V = 0.6 + V(F_hs)/2
Bxn_hs  SXN_hs 0 V = 0.6 - V(F_hs)/2
Rxp_hs  SXP_hs xsha_hs.xp 100Meg
Rxn_hs  SXN_hs xsha_hs.xn 100Meg

* ------------------------------------------------------------------ open loop over the output swing
* MX2 in P4 with its summing nodes driven around 0.6 V, and no loads outside
* the cell, since only the gain at 1 Hz is read here. The frozen servo holds the
* output at one differential level per copy, from -0.81 to +0.81 V, which covers
* residues 10 mV beyond plus and minus Vref. The MX2 of copy z has its own
* supply for the power figure.
Vdd0  VDD0 0 {vdd}

Xlev_m8 VCMI_m8 VCMO_m8 VRP_m8 VRN_m8 IB2_m8 VSSA levels
Xmx2_m8 Y1P_m8 Y1N_m8 Y2P_m8 Y2N_m8 VRP_m8 VRN_m8 VCMI_m8 VCMO_m8 IB2_m8
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Ry1p_m8 Y1P_m8 VCMO_m8 1k
Ry1n_m8 Y1N_m8 VCMO_m8 1k
Gd_m8   0 xmx2_m8.xota.do MD 0 1
Gcp_m8  0 Y2P_m8 MC 0 1
Gcn_m8  0 Y2N_m8 MC 0 1
Bs_m8   FS_m8 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_m8)-V(Y2N_m8)-(-0.81)))
Rs_m8   FS_m8 F_m8 1
Cs_m8   F_m8 0 1e12
Bxp_m8  xmx2_m8.xp 0 V = 0.6 + V(F_m8)/2 + V(MA)/2
Bxn_m8  xmx2_m8.xn 0 V = 0.6 - V(F_m8)/2 - V(MA)/2

Xlev_m4 VCMI_m4 VCMO_m4 VRP_m4 VRN_m4 IB2_m4 VSSA levels
Xmx2_m4 Y1P_m4 Y1N_m4 Y2P_m4 Y2N_m4 VRP_m4 VRN_m4 VCMI_m4 VCMO_m4 IB2_m4
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Ry1p_m4 Y1P_m4 VCMO_m4 1k
Ry1n_m4 Y1N_m4 VCMO_m4 1k
Gd_m4   0 xmx2_m4.xota.do MD 0 1
Gcp_m4  0 Y2P_m4 MC 0 1
Gcn_m4  0 Y2N_m4 MC 0 1
Bs_m4   FS_m4 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_m4)-V(Y2N_m4)-(-0.4)))
Rs_m4   FS_m4 F_m4 1
Cs_m4   F_m4 0 1e12
Bxp_m4  xmx2_m4.xp 0 V = 0.6 + V(F_m4)/2 + V(MA)/2
Bxn_m4  xmx2_m4.xn 0 V = 0.6 - V(F_m4)/2 - V(MA)/2

Xlev_z VCMI_z VCMO_z VRP_z VRN_z IB2_z VSSA levels
Xmx2_z Y1P_z Y1N_z Y2P_z Y2N_z VRP_z VRN_z VCMI_z VCMO_z IB2_z
+ 0 VDD0 0 VDD0 0 VDD0 0 VDD0 0 VDD0
+ VDDA 0 VDDA 0 VDD0 VDDA 0 VDD0 VSSA mx2
Ry1p_z Y1P_z VCMO_z 1k
Ry1n_z Y1N_z VCMO_z 1k
Gd_z   0 xmx2_z.xota.do MD 0 1
Gcp_z  0 Y2P_z MC 0 1
Gcn_z  0 Y2N_z MC 0 1
Bs_z   FS_z 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_z)-V(Y2N_z)-(0.0)))
Rs_z   FS_z F_z 1
Cs_z   F_z 0 1e12
Bxp_z  xmx2_z.xp 0 V = 0.6 + V(F_z)/2 + V(MA)/2
Bxn_z  xmx2_z.xn 0 V = 0.6 - V(F_z)/2 - V(MA)/2

Xlev_p4 VCMI_p4 VCMO_p4 VRP_p4 VRN_p4 IB2_p4 VSSA levels
Xmx2_p4 Y1P_p4 Y1N_p4 Y2P_p4 Y2N_p4 VRP_p4 VRN_p4 VCMI_p4 VCMO_p4 IB2_p4
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Ry1p_p4 Y1P_p4 VCMO_p4 1k
Ry1n_p4 Y1N_p4 VCMO_p4 1k
Gd_p4   0 xmx2_p4.xota.do MD 0 1
Gcp_p4  0 Y2P_p4 MC 0 1
Gcn_p4  0 Y2N_p4 MC 0 1
Bs_p4   FS_p4 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p4)-V(Y2N_p4)-(0.4)))
Rs_p4   FS_p4 F_p4 1
Cs_p4   F_p4 0 1e12
Bxp_p4  xmx2_p4.xp 0 V = 0.6 + V(F_p4)/2 + V(MA)/2
Bxn_p4  xmx2_p4.xn 0 V = 0.6 - V(F_p4)/2 - V(MA)/2

Xlev_p8 VCMI_p8 VCMO_p8 VRP_p8 VRN_p8 IB2_p8 VSSA levels
Xmx2_p8 Y1P_p8 Y1N_p8 Y2P_p8 Y2N_p8 VRP_p8 VRN_p8 VCMI_p8 VCMO_p8 IB2_p8
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ VDDA 0 VDDA 0 VDDA VDDA 0 VDDA VSSA mx2
Ry1p_p8 Y1P_p8 VCMO_p8 1k
Ry1n_p8 Y1N_p8 VCMO_p8 1k
Gd_p8   0 xmx2_p8.xota.do MD 0 1
Gcp_p8  0 Y2P_p8 MC 0 1
Gcn_p8  0 Y2N_p8 MC 0 1
Bs_p8   FS_p8 0 V = -{servo_swing}*soft_limit({servo_gain}*(V(Y2P_p8)-V(Y2N_p8)-(0.81)))
Rs_p8   FS_p8 F_p8 1
Cs_p8   F_p8 0 1e12
Bxp_p8  xmx2_p8.xp 0 V = 0.6 + V(F_p8)/2 + V(MA)/2
Bxn_p8  xmx2_p8.xn 0 V = 0.6 - V(F_p8)/2 - V(MA)/2

* ------------------------------------------------------------------ CMFB probes
* Unity copies of each MX2's CMFB nodes, read by the analysis. The extracted
* stage names these nets xota_ap where the schematic has xota.ap, and signoff
* renames them in netlist lines but not in the names that the analysis builds.
Eap_p2d  AP_p2d  0 xmx2_p2d.xota.ap 0 1
Ean_p2d  AN_p2d  0 xmx2_p2d.xota.an 0 1
Edo_p2d  DO_p2d  0 xmx2_p2d.xota.do 0 1
Eap_p2s  AP_p2s  0 xmx2_p2s.xota.ap 0 1
Ean_p2s  AN_p2s  0 xmx2_p2s.xota.an 0 1
Edo_p2s  DO_p2s  0 xmx2_p2s.xota.do 0 1
Eap_p4d  AP_p4d  0 xmx2_p4d.xota.ap 0 1
Ean_p4d  AN_p4d  0 xmx2_p4d.xota.an 0 1
Edo_p4d  DO_p4d  0 xmx2_p4d.xota.do 0 1
Eap_p4s  AP_p4s  0 xmx2_p4s.xota.ap 0 1
Ean_p4s  AN_p4s  0 xmx2_p4s.xota.an 0 1
Edo_p4s  DO_p4s  0 xmx2_p4s.xota.do 0 1
Eap_m8   AP_m8   0 xmx2_m8.xota.ap 0 1
Ean_m8   AN_m8   0 xmx2_m8.xota.an 0 1
Edo_m8   DO_m8   0 xmx2_m8.xota.do 0 1
Eap_m4   AP_m4   0 xmx2_m4.xota.ap 0 1
Ean_m4   AN_m4   0 xmx2_m4.xota.an 0 1
Edo_m4   DO_m4   0 xmx2_m4.xota.do 0 1
Eap_z    AP_z    0 xmx2_z.xota.ap 0 1
Ean_z    AN_z    0 xmx2_z.xota.an 0 1
Edo_z    DO_z    0 xmx2_z.xota.do 0 1
Eap_p4   AP_p4   0 xmx2_p4.xota.ap 0 1
Ean_p4   AN_p4   0 xmx2_p4.xota.an 0 1
Edo_p4   DO_p4   0 xmx2_p4.xota.do 0 1
Eap_p8   AP_p8   0 xmx2_p8.xota.ap 0 1
Ean_p8   AN_p8   0 xmx2_p8.xota.an 0 1
Edo_p8   DO_p8   0 xmx2_p8.xota.do 0 1

* ------------------------------------------------------------------ operating-point guesses
.nodeset V(Y2P_p2d)=0.9 V(Y2N_p2d)=0.9 V(Y1P_p2d)=0.9 V(Y1N_p2d)=0.9 V(F_p2d)=0 V(F_p2dh)=0
.nodeset V(Y2P_p2s)=0.9 V(Y2N_p2s)=0.9 V(Y1P_p2s)=0.9 V(Y1N_p2s)=0.9 V(F_p2s)=0 V(F_p2sh)=0
.nodeset V(Y2P_p4d)=0.9 V(Y2N_p4d)=0.9 V(F_p4d)=0
.nodeset V(Y2P_p4s)=0.9 V(Y2N_p4s)=0.9 V(F_p4s)=0
.nodeset V(Y1P_hd)=0.9 V(Y1N_hd)=0.9 V(F_hd)=0
.nodeset V(Y1P_hs)=0.9 V(Y1N_hs)=0.9 V(F_hs)=0
.nodeset V(Y2P_m8)=0.495 V(Y2N_m8)=1.305 V(Y2P_m4)=0.7 V(Y2N_m4)=1.1 V(Y2P_z)=0.9 V(Y2N_z)=0.9
.nodeset V(Y2P_p4)=1.1 V(Y2N_p4)=0.7 V(Y2P_p8)=1.305 V(Y2N_p8)=0.495

* typical-corner levels inside every OTA; without them the operating point
* falls back to gmin stepping, which takes minutes on this deck
.nodeset V(xmx2_p2d.xota.tail)=1.26 V(xmx2_p2d.xota.fp)=0.316 V(xmx2_p2d.xota.fn)=0.316 V(xmx2_p2d.xota.tp)=1.53 V(xmx2_p2d.xota.tn)=1.53 V(xmx2_p2d.xota.o1p)=0.749 V(xmx2_p2d.xota.o1n)=0.749 V(xmx2_p2d.xota.do)=0.645 V(xmx2_p2d.xota.dr)=0.644 V(xmx2_p2d.xota.vbn)=0.746 V(xmx2_p2d.xota.vbq)=0.747 V(xmx2_p2d.xota.vbnc)=1.07 V(xmx2_p2d.xota.vbpc)=0.868 V(xmx2_p2d.xota.vbl)=0.662 V(xmx2_p2d.xota.rt)=1.26 V(xmx2_p2d.xota.rf)=0.35 V(xmx2_p2d.xota.sa1)=0.281 V(xmx2_p2d.xota.sa2)=0.281 V(xmx2_p2d.xota.sb1)=0.281 V(xmx2_p2d.xota.sb2)=0.281
.nodeset V(xsha_p2d.xota.tail)=1.26 V(xsha_p2d.xota.fp)=0.316 V(xsha_p2d.xota.fn)=0.316 V(xsha_p2d.xota.tp)=1.53 V(xsha_p2d.xota.tn)=1.53 V(xsha_p2d.xota.o1p)=0.749 V(xsha_p2d.xota.o1n)=0.749 V(xsha_p2d.xota.do)=0.645 V(xsha_p2d.xota.dr)=0.644 V(xsha_p2d.xota.vbn)=0.746 V(xsha_p2d.xota.vbq)=0.747 V(xsha_p2d.xota.vbnc)=1.07 V(xsha_p2d.xota.vbpc)=0.868 V(xsha_p2d.xota.vbl)=0.662 V(xsha_p2d.xota.rt)=1.26 V(xsha_p2d.xota.rf)=0.35 V(xsha_p2d.xota.sa1)=0.281 V(xsha_p2d.xota.sa2)=0.281 V(xsha_p2d.xota.sb1)=0.281 V(xsha_p2d.xota.sb2)=0.281
.nodeset V(xmx2_p2s.xota.tail)=1.26 V(xmx2_p2s.xota.fp)=0.316 V(xmx2_p2s.xota.fn)=0.316 V(xmx2_p2s.xota.tp)=1.53 V(xmx2_p2s.xota.tn)=1.53 V(xmx2_p2s.xota.o1p)=0.749 V(xmx2_p2s.xota.o1n)=0.749 V(xmx2_p2s.xota.do)=0.645 V(xmx2_p2s.xota.dr)=0.644 V(xmx2_p2s.xota.vbn)=0.746 V(xmx2_p2s.xota.vbq)=0.747 V(xmx2_p2s.xota.vbnc)=1.07 V(xmx2_p2s.xota.vbpc)=0.868 V(xmx2_p2s.xota.vbl)=0.662 V(xmx2_p2s.xota.rt)=1.26 V(xmx2_p2s.xota.rf)=0.35 V(xmx2_p2s.xota.sa1)=0.281 V(xmx2_p2s.xota.sa2)=0.281 V(xmx2_p2s.xota.sb1)=0.281 V(xmx2_p2s.xota.sb2)=0.281
.nodeset V(xsha_p2s.xota.tail)=1.26 V(xsha_p2s.xota.fp)=0.316 V(xsha_p2s.xota.fn)=0.316 V(xsha_p2s.xota.tp)=1.53 V(xsha_p2s.xota.tn)=1.53 V(xsha_p2s.xota.o1p)=0.749 V(xsha_p2s.xota.o1n)=0.749 V(xsha_p2s.xota.do)=0.645 V(xsha_p2s.xota.dr)=0.644 V(xsha_p2s.xota.vbn)=0.746 V(xsha_p2s.xota.vbq)=0.747 V(xsha_p2s.xota.vbnc)=1.07 V(xsha_p2s.xota.vbpc)=0.868 V(xsha_p2s.xota.vbl)=0.662 V(xsha_p2s.xota.rt)=1.26 V(xsha_p2s.xota.rf)=0.35 V(xsha_p2s.xota.sa1)=0.281 V(xsha_p2s.xota.sa2)=0.281 V(xsha_p2s.xota.sb1)=0.281 V(xsha_p2s.xota.sb2)=0.281
.nodeset V(xmx2_p4d.xota.tail)=1.26 V(xmx2_p4d.xota.fp)=0.316 V(xmx2_p4d.xota.fn)=0.316 V(xmx2_p4d.xota.tp)=1.53 V(xmx2_p4d.xota.tn)=1.53 V(xmx2_p4d.xota.o1p)=0.749 V(xmx2_p4d.xota.o1n)=0.749 V(xmx2_p4d.xota.do)=0.645 V(xmx2_p4d.xota.dr)=0.644 V(xmx2_p4d.xota.vbn)=0.746 V(xmx2_p4d.xota.vbq)=0.747 V(xmx2_p4d.xota.vbnc)=1.07 V(xmx2_p4d.xota.vbpc)=0.868 V(xmx2_p4d.xota.vbl)=0.662 V(xmx2_p4d.xota.rt)=1.26 V(xmx2_p4d.xota.rf)=0.35 V(xmx2_p4d.xota.sa1)=0.281 V(xmx2_p4d.xota.sa2)=0.281 V(xmx2_p4d.xota.sb1)=0.281 V(xmx2_p4d.xota.sb2)=0.281
.nodeset V(xsha_p4d.xota.tail)=1.26 V(xsha_p4d.xota.fp)=0.316 V(xsha_p4d.xota.fn)=0.316 V(xsha_p4d.xota.tp)=1.53 V(xsha_p4d.xota.tn)=1.53 V(xsha_p4d.xota.o1p)=0.749 V(xsha_p4d.xota.o1n)=0.749 V(xsha_p4d.xota.do)=0.645 V(xsha_p4d.xota.dr)=0.644 V(xsha_p4d.xota.vbn)=0.746 V(xsha_p4d.xota.vbq)=0.747 V(xsha_p4d.xota.vbnc)=1.07 V(xsha_p4d.xota.vbpc)=0.868 V(xsha_p4d.xota.vbl)=0.662 V(xsha_p4d.xota.rt)=1.26 V(xsha_p4d.xota.rf)=0.35 V(xsha_p4d.xota.sa1)=0.281 V(xsha_p4d.xota.sa2)=0.281 V(xsha_p4d.xota.sb1)=0.281 V(xsha_p4d.xota.sb2)=0.281
.nodeset V(xmx2_p4s.xota.tail)=1.26 V(xmx2_p4s.xota.fp)=0.316 V(xmx2_p4s.xota.fn)=0.316 V(xmx2_p4s.xota.tp)=1.53 V(xmx2_p4s.xota.tn)=1.53 V(xmx2_p4s.xota.o1p)=0.749 V(xmx2_p4s.xota.o1n)=0.749 V(xmx2_p4s.xota.do)=0.645 V(xmx2_p4s.xota.dr)=0.644 V(xmx2_p4s.xota.vbn)=0.746 V(xmx2_p4s.xota.vbq)=0.747 V(xmx2_p4s.xota.vbnc)=1.07 V(xmx2_p4s.xota.vbpc)=0.868 V(xmx2_p4s.xota.vbl)=0.662 V(xmx2_p4s.xota.rt)=1.26 V(xmx2_p4s.xota.rf)=0.35 V(xmx2_p4s.xota.sa1)=0.281 V(xmx2_p4s.xota.sa2)=0.281 V(xmx2_p4s.xota.sb1)=0.281 V(xmx2_p4s.xota.sb2)=0.281
.nodeset V(xsha_p4s.xota.tail)=1.26 V(xsha_p4s.xota.fp)=0.316 V(xsha_p4s.xota.fn)=0.316 V(xsha_p4s.xota.tp)=1.53 V(xsha_p4s.xota.tn)=1.53 V(xsha_p4s.xota.o1p)=0.749 V(xsha_p4s.xota.o1n)=0.749 V(xsha_p4s.xota.do)=0.645 V(xsha_p4s.xota.dr)=0.644 V(xsha_p4s.xota.vbn)=0.746 V(xsha_p4s.xota.vbq)=0.747 V(xsha_p4s.xota.vbnc)=1.07 V(xsha_p4s.xota.vbpc)=0.868 V(xsha_p4s.xota.vbl)=0.662 V(xsha_p4s.xota.rt)=1.26 V(xsha_p4s.xota.rf)=0.35 V(xsha_p4s.xota.sa1)=0.281 V(xsha_p4s.xota.sa2)=0.281 V(xsha_p4s.xota.sb1)=0.281 V(xsha_p4s.xota.sb2)=0.281
.nodeset V(xmx2_hd.xota.tail)=1.26 V(xmx2_hd.xota.fp)=0.316 V(xmx2_hd.xota.fn)=0.316 V(xmx2_hd.xota.tp)=1.53 V(xmx2_hd.xota.tn)=1.53 V(xmx2_hd.xota.o1p)=0.749 V(xmx2_hd.xota.o1n)=0.749 V(xmx2_hd.xota.do)=0.645 V(xmx2_hd.xota.dr)=0.644 V(xmx2_hd.xota.vbn)=0.746 V(xmx2_hd.xota.vbq)=0.747 V(xmx2_hd.xota.vbnc)=1.07 V(xmx2_hd.xota.vbpc)=0.868 V(xmx2_hd.xota.vbl)=0.662 V(xmx2_hd.xota.rt)=1.26 V(xmx2_hd.xota.rf)=0.35 V(xmx2_hd.xota.sa1)=0.281 V(xmx2_hd.xota.sa2)=0.281 V(xmx2_hd.xota.sb1)=0.281 V(xmx2_hd.xota.sb2)=0.281
.nodeset V(xsha_hd.xota.tail)=1.26 V(xsha_hd.xota.fp)=0.316 V(xsha_hd.xota.fn)=0.316 V(xsha_hd.xota.tp)=1.53 V(xsha_hd.xota.tn)=1.53 V(xsha_hd.xota.o1p)=0.749 V(xsha_hd.xota.o1n)=0.749 V(xsha_hd.xota.do)=0.645 V(xsha_hd.xota.dr)=0.644 V(xsha_hd.xota.vbn)=0.746 V(xsha_hd.xota.vbq)=0.747 V(xsha_hd.xota.vbnc)=1.07 V(xsha_hd.xota.vbpc)=0.868 V(xsha_hd.xota.vbl)=0.662 V(xsha_hd.xota.rt)=1.26 V(xsha_hd.xota.rf)=0.35 V(xsha_hd.xota.sa1)=0.281 V(xsha_hd.xota.sa2)=0.281 V(xsha_hd.xota.sb1)=0.281 V(xsha_hd.xota.sb2)=0.281
.nodeset V(xmx2_hs.xota.tail)=1.26 V(xmx2_hs.xota.fp)=0.316 V(xmx2_hs.xota.fn)=0.316 V(xmx2_hs.xota.tp)=1.53 V(xmx2_hs.xota.tn)=1.53 V(xmx2_hs.xota.o1p)=0.749 V(xmx2_hs.xota.o1n)=0.749 V(xmx2_hs.xota.do)=0.645 V(xmx2_hs.xota.dr)=0.644 V(xmx2_hs.xota.vbn)=0.746 V(xmx2_hs.xota.vbq)=0.747 V(xmx2_hs.xota.vbnc)=1.07 V(xmx2_hs.xota.vbpc)=0.868 V(xmx2_hs.xota.vbl)=0.662 V(xmx2_hs.xota.rt)=1.26 V(xmx2_hs.xota.rf)=0.35 V(xmx2_hs.xota.sa1)=0.281 V(xmx2_hs.xota.sa2)=0.281 V(xmx2_hs.xota.sb1)=0.281 V(xmx2_hs.xota.sb2)=0.281
.nodeset V(xsha_hs.xota.tail)=1.26 V(xsha_hs.xota.fp)=0.316 V(xsha_hs.xota.fn)=0.316 V(xsha_hs.xota.tp)=1.53 V(xsha_hs.xota.tn)=1.53 V(xsha_hs.xota.o1p)=0.749 V(xsha_hs.xota.o1n)=0.749 V(xsha_hs.xota.do)=0.645 V(xsha_hs.xota.dr)=0.644 V(xsha_hs.xota.vbn)=0.746 V(xsha_hs.xota.vbq)=0.747 V(xsha_hs.xota.vbnc)=1.07 V(xsha_hs.xota.vbpc)=0.868 V(xsha_hs.xota.vbl)=0.662 V(xsha_hs.xota.rt)=1.26 V(xsha_hs.xota.rf)=0.35 V(xsha_hs.xota.sa1)=0.281 V(xsha_hs.xota.sa2)=0.281 V(xsha_hs.xota.sb1)=0.281 V(xsha_hs.xota.sb2)=0.281
.nodeset V(xmx2_m8.xota.tail)=1.26 V(xmx2_m8.xota.fp)=0.316 V(xmx2_m8.xota.fn)=0.316 V(xmx2_m8.xota.tp)=1.53 V(xmx2_m8.xota.tn)=1.53 V(xmx2_m8.xota.o1p)=0.749 V(xmx2_m8.xota.o1n)=0.749 V(xmx2_m8.xota.do)=0.645 V(xmx2_m8.xota.dr)=0.644 V(xmx2_m8.xota.vbn)=0.746 V(xmx2_m8.xota.vbq)=0.747 V(xmx2_m8.xota.vbnc)=1.07 V(xmx2_m8.xota.vbpc)=0.868 V(xmx2_m8.xota.vbl)=0.662 V(xmx2_m8.xota.rt)=1.26 V(xmx2_m8.xota.rf)=0.35 V(xmx2_m8.xota.sa1)=0.281 V(xmx2_m8.xota.sa2)=0.281 V(xmx2_m8.xota.sb1)=0.281 V(xmx2_m8.xota.sb2)=0.281
.nodeset V(xmx2_m4.xota.tail)=1.26 V(xmx2_m4.xota.fp)=0.316 V(xmx2_m4.xota.fn)=0.316 V(xmx2_m4.xota.tp)=1.53 V(xmx2_m4.xota.tn)=1.53 V(xmx2_m4.xota.o1p)=0.749 V(xmx2_m4.xota.o1n)=0.749 V(xmx2_m4.xota.do)=0.645 V(xmx2_m4.xota.dr)=0.644 V(xmx2_m4.xota.vbn)=0.746 V(xmx2_m4.xota.vbq)=0.747 V(xmx2_m4.xota.vbnc)=1.07 V(xmx2_m4.xota.vbpc)=0.868 V(xmx2_m4.xota.vbl)=0.662 V(xmx2_m4.xota.rt)=1.26 V(xmx2_m4.xota.rf)=0.35 V(xmx2_m4.xota.sa1)=0.281 V(xmx2_m4.xota.sa2)=0.281 V(xmx2_m4.xota.sb1)=0.281 V(xmx2_m4.xota.sb2)=0.281
.nodeset V(xmx2_z.xota.tail)=1.26 V(xmx2_z.xota.fp)=0.316 V(xmx2_z.xota.fn)=0.316 V(xmx2_z.xota.tp)=1.53 V(xmx2_z.xota.tn)=1.53 V(xmx2_z.xota.o1p)=0.749 V(xmx2_z.xota.o1n)=0.749 V(xmx2_z.xota.do)=0.645 V(xmx2_z.xota.dr)=0.644 V(xmx2_z.xota.vbn)=0.746 V(xmx2_z.xota.vbq)=0.747 V(xmx2_z.xota.vbnc)=1.07 V(xmx2_z.xota.vbpc)=0.868 V(xmx2_z.xota.vbl)=0.662 V(xmx2_z.xota.rt)=1.26 V(xmx2_z.xota.rf)=0.35 V(xmx2_z.xota.sa1)=0.281 V(xmx2_z.xota.sa2)=0.281 V(xmx2_z.xota.sb1)=0.281 V(xmx2_z.xota.sb2)=0.281
.nodeset V(xmx2_p4.xota.tail)=1.26 V(xmx2_p4.xota.fp)=0.316 V(xmx2_p4.xota.fn)=0.316 V(xmx2_p4.xota.tp)=1.53 V(xmx2_p4.xota.tn)=1.53 V(xmx2_p4.xota.o1p)=0.749 V(xmx2_p4.xota.o1n)=0.749 V(xmx2_p4.xota.do)=0.645 V(xmx2_p4.xota.dr)=0.644 V(xmx2_p4.xota.vbn)=0.746 V(xmx2_p4.xota.vbq)=0.747 V(xmx2_p4.xota.vbnc)=1.07 V(xmx2_p4.xota.vbpc)=0.868 V(xmx2_p4.xota.vbl)=0.662 V(xmx2_p4.xota.rt)=1.26 V(xmx2_p4.xota.rf)=0.35 V(xmx2_p4.xota.sa1)=0.281 V(xmx2_p4.xota.sa2)=0.281 V(xmx2_p4.xota.sb1)=0.281 V(xmx2_p4.xota.sb2)=0.281
.nodeset V(xmx2_p8.xota.tail)=1.26 V(xmx2_p8.xota.fp)=0.316 V(xmx2_p8.xota.fn)=0.316 V(xmx2_p8.xota.tp)=1.53 V(xmx2_p8.xota.tn)=1.53 V(xmx2_p8.xota.o1p)=0.749 V(xmx2_p8.xota.o1n)=0.749 V(xmx2_p8.xota.do)=0.645 V(xmx2_p8.xota.dr)=0.644 V(xmx2_p8.xota.vbn)=0.746 V(xmx2_p8.xota.vbq)=0.747 V(xmx2_p8.xota.vbnc)=1.07 V(xmx2_p8.xota.vbpc)=0.868 V(xmx2_p8.xota.vbl)=0.662 V(xmx2_p8.xota.rt)=1.26 V(xmx2_p8.xota.rf)=0.35 V(xmx2_p8.xota.sa1)=0.281 V(xmx2_p8.xota.sa2)=0.281 V(xmx2_p8.xota.sb1)=0.281 V(xmx2_p8.xota.sb2)=0.281

* ------------------------------------------------------------------ analysis
.control
set failed = 0
set loops = ( p2d p2s p4d p4s hd hs )
set levels = ( m8 m4 z p4 p8 )

op
* Operating point check, since a failed op silently turns into a transient one.
* Output nodes: Y2 for the MX2 loops and the open-loop copies, Y1 for hold.
foreach k p2d p2s p4d p4s m8 m4 z p4 p8
  let vd_$k = v(y2p_$k) - v(y2n_$k)
  let vc_$k = (v(y2p_$k) + v(y2n_$k))/2 - v(vcmo_$k)
  let vx_$k = v(xmx2_{$k}.xp) - v(xmx2_{$k}.xn)
end
foreach k hd hs
  let vd_$k = v(y1p_$k) - v(y1n_$k)
  let vc_$k = (v(y1p_$k) + v(y1n_$k))/2 - v(vcmo_$k)
  let vx_$k = v(xsha_{$k}.xp) - v(xsha_{$k}.xn)
end
let target_m8 = -0.81
let target_m4 = -0.4
let target_z = 0
let target_p4 = 0.4
let target_p8 = 0.81
foreach k p2d p2s p4d p4s hd hs
  let target_$k = 0
end
foreach k p2d p2s p4d p4s hd hs m8 m4 z p4 p8
  let target = target_$k
  let vd = vd_$k
  let vc = vc_$k
  if abs(vd - target) > 2m
    echo "error: $k output differential is $&vd V"
    set failed = 1
  end
  if abs(vc) > 0.05
    echo "error: $k output common mode is $&vc V from VCMO"
    set failed = 1
  end
end

* Offsets of the OTAs whose output the servo holds at zero: the summing-node
* difference is the input offset, and the output common mode less VCMO the
* common-mode offset.
let offmax = 0
let cmmax = 0
foreach k p2d p2s p4d p4s hd hs z
  let off = abs(vx_$k)
  let cm = abs(vc_$k)
  let offk = vx_$k*1e3
  let cmk = vc_$k*1e3
  echo "offsets $k: input $&offk mV, output common mode $&cmk mV"

  if off > offmax
    let offmax = off
  end
  if cm > cmmax
    let cmmax = cm
  end
end
let offmv = offmax*1e3
let cmmv = cmmax*1e3
let pw = -i(vdd0)*v(vdda)*1e3
set power = "$&pw"
set offmv = "$&offmv"
set cmmv = "$&cmmv"

* ac1 open loop, ac2/ac3 break voltage and current, ac4 current into the CMFB
* mirror node, ac5 common-mode current into both outputs, ac6/ac7 the last two
* at 1 Hz for the common-mode loop gain
alter @vma[acmag] = 1
ac dec 10 1 1g
alter @vma[acmag] = 0
alter @vmvp[acmag] = 0.5
alter @vmvn[acmag] = 0.5
alter @vmvn[acphase] = 180
ac dec 20 10k 1g
alter @vmvp[acmag] = 0
alter @vmvn[acmag] = 0
alter @vmip[acmag] = 0.5
alter @vmin[acmag] = 0.5
alter @vmin[acphase] = 180
ac dec 20 10k 1g
alter @vmip[acmag] = 0
alter @vmin[acmag] = 0
alter @vmin[acphase] = 0
alter @vmd[acmag] = 1e-6
ac dec 20 10k 1g
alter @vmd[acmag] = 0
alter @vmc[acmag] = 1e-6
ac dec 20 10k 1g
alter @vmc[acmag] = 0
alter @vmd[acmag] = 1e-6
ac lin 1 1 1
alter @vmd[acmag] = 0
alter @vmc[acmag] = 1e-6
ac lin 1 1 1

setplot ac1
foreach k m8 m4 z p4 p8
  let aol_$k = db(ac1.v(y2p_$k) - ac1.v(y2n_$k))
  let a4 = (ac6.v(ap_$k) + ac6.v(an_$k))/2
  let a5 = (ac7.v(ap_$k) + ac7.v(an_$k))/2
  let cml_$k = db(-(ac7.v(do_$k)/a5)*(a4/ac6.v(do_$k)))
end

* open-loop gain over the swing, unity-gain frequency, CM loop gain
let a0min = 1e3
let cmlmin = 1e3
foreach k m8 m4 z p4 p8
  let a0 = -1e3
  meas ac a0 find aol_$k at=1
  let cml = cml_$k[0]
  if a0 < -999
    echo "error: $k open-loop measure failed"
    set failed = 1
  end
  let a0_$k = a0
  if a0 < a0min
    let a0min = a0
  end
  if cml < cmlmin
    let cmlmin = cml
  end
end
let fug = -1
meas ac fug when aol_z=0
if fug < 0
  echo "error: unity-gain frequency not found"
  set failed = 1
end
let ugf = fug/1e6
set a0z = "$&a0_z"
set a0m8 = "$&a0_m8"
set a0m4 = "$&a0_m4"
set a0p4 = "$&a0_p4"
set a0p8 = "$&a0_p8"
set a0min = "$&a0min"
set ugf = "$&ugf"
set cml0 = "$&cml_z"
set cmlmin = "$&cmlmin"

setplot ac5
* Differential loop by Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2).
* The CMFB loop closes inside the OTA, so it is taken from two excitations that
* enter it at different points: a current into the mirror node d (ac4) and a
* common-mode current into both outputs (ac5). With a the mean of the attenuated
* outputs, T = -(d5/a5)(a4/d4); this holds although the CMFB pairs also respond
* to the common mode of their own inputs.
let rad = 180/pi
foreach k p2d p2s p4d p4s
  let vxp_$k = ac2.v(xmx2_{$k}.xp)
  let vxn_$k = ac2.v(xmx2_{$k}.xn)
  let a4_$k = (ac4.v(ap_$k) + ac4.v(an_$k))/2
  let a5_$k = (ac5.v(ap_$k) + ac5.v(an_$k))/2
  let d4_$k = ac4.v(do_$k)
  let d5_$k = ac5.v(do_$k)
end
foreach k hd hs
  let vxp_$k = ac2.v(xsha_{$k}.xp)
  let vxn_$k = ac2.v(xsha_{$k}.xn)
  let a4_$k = (ac4.v(xsha_{$k}.xota.ap) + ac4.v(xsha_{$k}.xota.an))/2
  let a5_$k = (ac5.v(xsha_{$k}.xota.ap) + ac5.v(xsha_{$k}.xota.an))/2
  let d4_$k = ac4.v(xsha_{$k}.xota.do)
  let d5_$k = ac5.v(xsha_{$k}.xota.do)
end
foreach k p2d p2s p4d p4s hd hs
  let vfp = ac2.v(opa_$k) + ac2.v(mvp)
  let vfn = ac2.v(ona_$k) + ac2.v(mvn)
  let tv = -(ac2.v(opa_$k) - ac2.v(ona_$k))/(vfp - vfn)
  let ibp = -ac3.i(evp_$k)
  let ibn = -ac3.i(evn_$k)
  let ti = ((0.5 - ibp) - (-0.5 - ibn))/(ibp - ibn)
  let tdm_$k = (tv*ti - 1)/(tv + ti + 2)
  let dmdb_$k = db(tdm_$k)
  let dmph_$k = rad*ph(tdm_$k)
  let tcm_$k = -(d5_$k/a5_$k)*(a4_$k/d4_$k)
  let cmdb_$k = db(tcm_$k)
  let cmph_$k = rad*ph(tcm_$k)
  let beta_$k = mag((vxn_$k - vxp_$k)/(vfp - vfn))
end

* phase margins and beta at 1 MHz
let pm_min = 1e3
let cpm_min = 1e3
let beta_min = 1e3
foreach k p2d p2s p4d p4s hd hs
  let fu = -1
  let phu = 1e3
  meas ac fu when dmdb_$k=0 fall=1
  meas ac phu find dmph_$k at=fu
  let cfu = -1
  let cphu = 1e3
  meas ac cfu when cmdb_$k=0 fall=1
  meas ac cphu find cmph_$k at=cfu
  let b1m = -1
  meas ac b1m find beta_$k at=1e6
  if fu < 0 | phu > 999 | cfu < 0 | cphu > 999 | b1m < 0
    echo "error: $k loop measure failed"
    set failed = 1
  end
  let pm = 180 + phu
  if phu > 0
    let pm = phu - 180
  end
  let cpm = 180 + cphu
  if cphu > 0
    let cpm = cphu - 180
  end
  let pm_$k = pm
  let cpm_$k = cpm
  let beta1m_$k = b1m
  echo "loop $k: beta $&b1m, loop crossover $&fu Hz, pm $&pm deg, cm crossover $&cfu Hz, cm pm $&cpm deg"
  if pm < pm_min
    let pm_min = pm
  end
  if cpm < cpm_min
    let cpm_min = cpm
  end
  if b1m < beta_min
    let beta_min = b1m
  end
end

let lg = $a0min + 20*log10(beta_min)

if $failed = 0
  echo "a0_db = $a0z"
  echo "a0_swing_db = $a0min"
  echo "a0_m810_db = $a0m8"
  echo "a0_m400_db = $a0m4"
  echo "a0_p400_db = $a0p4"
  echo "a0_p810_db = $a0p8"
  echo "beta_min = $&beta_min"
  echo "dc_loop_gain_db = $&lg"
  echo "ugf_mhz = $ugf"
  echo "phase_margin_deg = $&pm_min"
  echo "cm_phase_margin_deg = $&cpm_min"
  echo "cm_loop_gain_0_db = $cml0"
  echo "cm_loop_gain_db = $cmlmin"
  echo "power_mw = $power"
  echo "input_offset_mv = $offmv"
  echo "cm_offset_mv = $cmmv"
  echo "beta_p2 = $&beta1m_p2d"
  echo "beta_p4 = $&beta1m_p4d"
  echo "beta_hold = $&beta1m_hd"
  echo "pm_p2_deg = $&pm_p2d"
  echo "pm_p2_bus_deg = $&pm_p2s"
  echo "pm_p4_deg = $&pm_p4d"
  echo "pm_p4_bus_deg = $&pm_p4s"
  echo "pm_hold_deg = $&pm_hd"
  echo "pm_hold_bus_deg = $&pm_hs"
  echo "cm_pm_p2_deg = $&cpm_p2d"
  echo "cm_pm_p2_bus_deg = $&cpm_p2s"
  echo "cm_pm_p4_deg = $&cpm_p4d"
  echo "cm_pm_p4_bus_deg = $&cpm_p4s"
  echo "cm_pm_hold_deg = $&cpm_hd"
  echo "cm_pm_hold_bus_deg = $&cpm_hs"
else
  quit 1
end
.endc
.end
