* ------------------------------------------------------------------
* testbus.spice  pin-selected analog test bus
* ------------------------------------------------------------------

.subckt testbus SELA0 SELA1 Y2P Y2N Y1P Y1N VCMO VCMI TBP TBN VDDA VSSA

* ================================================================== select decode
* SELA1 SELA0 = 00 ties the bus low, 01 residue Y2, 10 S/H output Y1,
* 11 VCMO on TBP and VCMI on TBN.
XMi0n sel0b SELA0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMi0p sel0b SELA0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMi1n sel1b SELA1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMi1p sel1b SELA1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* off: nor(SELA0, SELA1)
XMoffn1 off SELA0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMoffn2 off SELA1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMoffp1 offm SELA0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMoffp2 off SELA1 offm VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* residue: nor(sel0b, SELA1)
XMresn1 res sel0b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMresn2 res SELA1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMresp1 resm sel0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMresp2 res SELA1 resm VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMresbn resb res VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMresbp resb res VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* hold: nor(SELA0, sel1b)
XMholdn1 hold SELA0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMholdn2 hold sel1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMholdp1 holdm SELA0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMholdp2 hold sel1b holdm VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMholdbn holdb hold VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMholdbp holdb hold VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* common mode: nor(sel0b, sel1b)
XMcmn1 cm sel0b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMcmn2 cm sel1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMcmp1 cmm sel0b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMcmp2 cm sel1b cmm VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
XMcmbn cmb cm VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMcmbp cmb cm VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum

* ================================================================== bus switches
* Small gates, because every off switch loads Y1 or Y2 in the loop.
* They drive the inner bus BUSP/BUSN; the pins hang behind 40 kohm.
XMry2pn Y2P res  BUSP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, off load on Y2
XMry2pp Y2P resb BUSP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off load on Y2
XMry2nn Y2N res  BUSN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, off load on Y2
XMry2np Y2N resb BUSN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off load on Y2

XMhy1pn Y1P hold  BUSP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, off load on Y1
XMhy1pp Y1P holdb BUSP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off load on Y1
XMhy1nn Y1N hold  BUSN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, off load on Y1
XMhy1np Y1N holdb BUSN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, off load on Y1

XMcmon VCMO cm  BUSP VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the others
XMcmop VCMO cmb BUSP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the others
XMcmin VCMI cm  BUSN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the others
XMcmip VCMI cmb BUSN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the others

* bus ties, standard devices for lower leakage
XMtiep BUSP off VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties the bus low
XMtien BUSN off VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties the bus low

* ================================================================== pin isolation
* Each pin carries up to 10 pF of pad, protection and probe, behind about
* 400 kohm. The bus is for levels and a slowed clock (4 us into 10 pF).
* With 40 kohm the load lowered OTA2's gain over a phase enough to give
* 0.042 % gain error with the residue selected; 400 kohm gave 0.0069 %,
* against 0.0065 % deselected. A pin charging from VSSA draws the
* selected level over 400 kohm.
XRBP BUSP TBP VSSA sky130_fd_pr__res_high_po w=0.35 l=400
XRBN BUSN TBN VSSA sky130_fd_pr__res_high_po w=0.35 l=400

.ends testbus
