# Loop bench settled railed at the CI corners

The CI run of fe8575c gave no loop gain or phase margin at ss_cold and ff_hot. At ss_cold ngspice's gmin and source stepping failed, its transient operating point settled with the P2 copies at -1.44 V of output differential and the copies that hold A0 at set levels at plus or minus 1.61 V, and the deck refused that state. At ff_hot the transient operating point did not end before the time-out. The runs of the same bench had passed before the drawn stage was simulated with merged fingers (the crossing at ss, -40 C, 1.62 V with passives low had shown the same railed state on the merged netlist).

The servo that sets each summing node in DC drove it through a tanh of 2 V amplitude, so the solver could place the summing nodes up to 1 V from VCMI, outside the OTA's input range. The likely cause is a second DC solution there, in which the saturated stages and the servo agree, and which the stepping found once the netlist changed.

The servo now swings 0.1 V at most, with the same slope at zero, which covers any offset with margin and keeps the input stage in its range, so the railed state is no longer a solution. In scratch runs of the bench the operating point was found at ss_cold (102.1 dB, 70.6 deg, CM 76.0 deg) and at ff_hot (90.3 dB, 71.0 deg, CM 54.6 deg), and tt gave the same figures as the CI run (98.6 dB, 78.3 deg, CM 64.3 deg).
