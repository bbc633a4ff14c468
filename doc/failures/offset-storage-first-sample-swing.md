# Doubler output clipped by the charge carried on Cs into P1

The first offset-storage trial closed each OTA during its reset through a 1 pF level-shifting capacitor per side, precharged to VCMO - VCMI. It ran on the mx2_gain sequence of three clocks per input (a trial copy of the mx2_gain bench, run by `signoff sim` at tt, nominal). The offsets fell below 0.6 mV, but the gain error was 5.6 % for the pairs with d = +1 and -1 and 0.17 % for d = 0.

With a shifter in the loop, the summing node keeps the charge that Cs brought from its last phase, and the OTA output has to move by Cs / Cls times the step on the bottom plate of Cs to hold the virtual ground. In the three-clock sequence Cs last saw the previous residue, so the step into P1 was up to 1.19 V differential. A waveform dump of the same deck showed Y2 at 0.34 V and 1.65 V at the end of P1 for the inputs of 0.795 V and -0.795 V, and the summing nodes 45 mV apart instead of at the virtual ground.

In the converter CS_IN closes on every phi1 of acquisition and Cs follows Y1 up to the sampling instant, so the trial deck was given a second acquisition clock per input. The gain error fell to 0.04 % to 0.077 %, and a second dump showed that OTA2 still clipped. It clipped at the first phi1 of acquisition, where Cs met the new input, and stayed clipped into P1, because MX_RST holds the shifters across the whole acquisition and nothing restores the charge of the summing node there. In the trial OTA2 then took the plain reset (summing node to VCMI, outputs shorted, first stage shorted) on SH_IN, the phi2 of acquisition, which also recharges the shifters. The step at the start of each reset remains the limit on the shifter size, which the note on the shifter swing takes up.
