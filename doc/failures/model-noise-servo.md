# Noise deck of the model railed with mismatch at ff_hot

`signoff sim signoff/olan_doubler.toml model --corner ff_hot --samples 2` gave sampled noise terms twice the nominal ones (P4 term 1.17 and 1.04 mV against 0.57 mV), and with them DNL of 0.62 and 0.75 LSB and SNDR of 53.9 and 55.3 dB. The operating point of model/noise.sp, printed for sample 1, had the S/H in hold at 1.14 V differential and the doubler in P2 and P4 at 1.48 and -1.59 V, all railed, with the summing nodes near 0.1 V. On nominal devices the outputs were balanced, but the summing nodes also sat at 0.10 and 0.14 V instead of VCMI.

The deck set the summing nodes with noiseless 1 Tohm resistors to VCMI and across the feedback capacitors, taken from the noise bench. At 125 C the leakage of the off reset switches outweighs them, and with mismatch the difference of the leakages, times 1 Tohm, drove the loops to the rails. The resistors are now 1 Gohm, which with 1 pF act below about 200 Hz, under the 1 kHz start of the integration. Sample 1 at ff_hot then had its outputs within 11 mV of balance and its summing nodes near 0.69 V, and its P4 term read 0.58 mV. At tt on nominal devices the terms moved by under 1 %.
