# Model gains fitted to the S/H output at a coarse tolerance

The first fits of the model's parameters took the S/H gain and offset from Y1 against the input of the d = 0 pair (then at plus and minus 0.1 V), and the doubling gain and loop offset from the residues against Y1(P1) + Y1(P3), as the gain bench does. At reltol 1e-3 the Y1 samples scatter by tens of microvolts, and at ff_hot those in P1 by up to 0.3 mV. In `signoff sim signoff/olan_doubler.toml model --corner ss_cold` the fitted S/H gain came out 1.00024, and residue_error_mv read 0.54. At ff_hot, with the pair at plus and minus 0.15 V, the fitted doubling gain came out 0.99885 where the gain bench finds about 0.02 % error, and residue_error_mv read 0.85, close to the 1 mV limit.

The S/H gain now comes from the OTA's mid-scale gain in the hold network (ota_gain.sp), its offset from Y1 in P3, and the doubling gain and loop offset from the pair's residues against the model's own S/H output, so no P1 sample enters. The same two commands then gave residue_error_mv of 0.20 at ss_cold and 0.18 at ff_hot.
