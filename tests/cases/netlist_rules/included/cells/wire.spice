.subckt wire NET VSSA
Cwire NET VSSA 25f
.ends wire
