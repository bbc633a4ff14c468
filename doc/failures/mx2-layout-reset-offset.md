# Drawn doubler: residue offset from one-sided wiring

After the summing-node switches were given a row of their own, the extracted stage's residue at ss_cold ran from -0.7156 to +0.7247 V, an offset of about 4.5 mV where the earlier drawings had 0.3 mV. The reset line MXRST coupled 2.2 fF into XN and 0.8 fF into XP. Its track runs out to its trunk on the left, and it lay three tracks above XN along that run, while on the right nothing followed XP. The charge that the falling reset edge couples into the two summing nodes then differs by about 2.4 fC. A ground track now lies over the summing-node tracks in every channel that has them, which brought the coupling to 0.70 and 0.77 fF.
