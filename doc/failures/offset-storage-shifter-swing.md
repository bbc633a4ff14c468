# Doubler gain error from the output swing of the P3 reset

With 1 pF shifters and the plain reset of OTA2 in acquisition, a trial copy of the mx2_gain bench, run by `signoff sim` at tt (nominal) gave a gain error of 0.085 % for the pairs with d = +1 and -1 and 0.007 % for d = 0, against 0.018 % to 0.026 % for the plain reset on the same deck.

In P3 the bottom plates of Cs step from the reference to Y1, so the storage loop moves the OTA2 outputs by Cs / Cls times V - d Vref, up to 0.3 V a side with 1 pF. The two members of a d = +1 pair meet this swing at 0.595 V and at 0.005 V differential, while the d = 0 pair meets it symmetrically, which fits the error showing in the d = +1 and -1 pairs alone. A direct ngspice run of a copy of that deck with the X2 side of the shifter cut to 0.42 um made it worse (0.103 %), so the switch charge is not the cause. Doubling the shifters to 2 pF halved the swing and gave 0.021 % for all three pairs. The S/H shifters were doubled as well, since the same swing appears in its P4 reset, which samples the residue.
