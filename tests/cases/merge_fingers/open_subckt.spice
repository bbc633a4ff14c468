* a subcircuit that is never closed
.subckt stage A G S VSS
X0 A G S VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
