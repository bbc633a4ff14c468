.subckt pair A Y VDDA VSSA
X1 A M VDDA VSSA inv
X2 M Y VDDA VSSA inv
XW1 M VSSA wire
XW2 A VSSA wire
XW3 Y VSSA wire
.ends pair
