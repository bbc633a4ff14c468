# Drawn doubler: coupling to Cf's floating plate and the summing nodes

The first extracted stage doubled with a gain error of 0.046 % (d = +1), 0.030 % (d = 0) and 0.025 % (d = -1) in `signoff sim signoff/olan_doubler.toml mx2_gain --corner ss_cold --samples 0`, against 0.0077, 0.0040 and 0.0034 % for the schematic in a run of the same bench with `--schematic`. Sorting the array's tracks so that each side's nets lay together put the Cf top plate FA beside the summing node XN for the whole width of the array (9.6 fF), and the error rose to 0.46 %. The same deck with every wiring capacitor removed gave 0.0076 %, so the devices as drawn were not the cause.

Capacitance from X2 or from Cf's top plate to ground cancels in the four-phase sequence, but capacitance between them, or from either one to a node that is switched, does not. Cf's top plate floats in P3 at a voltage that follows the residue, and a coupling to XN then leaves a charge on XN that depends on the residue when MX_RST opens. In scratch runs on copies of the extracted deck, removing only the couplings of XN, XP, FA and FB to switched nets brought the error down to 0.021 %. Putting back the 2 fF between the Cf top plates and the summing nodes added 0.022 %, and the 4.6 fF to the Cs and Cf bottom plates, VCMI and IBIAS added 0.025 %, while the couplings to the OTA's own nodes and to the clock lines added nothing.

The drawing now keeps these nets apart. Ground tracks part the Cf top plates from the summing nodes in the array's middle gap and in every channel, and the critical tracks are the lowest in their channel, so their wires from the devices are short. At each side a wide ground trunk on metal 3 carries the Cf top plate and the summing node on metal 4 above it, so every other track crosses under ground. The CF_X and summing-node reset switches have a row of their own next to the array, and the right half of the array is the mirror image of the left. The coupling of those four nets to switched nets fell from 4.3 fF in the first shielded drawing to 2.6 fF, and the gain error at ss_cold from 0.069 % to 0.021 %.
