* inverter
.subckt inv A Y VDDA VSSA
XMN Y A VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down
XMP Y A VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pull-up
.ends inv
