# Model-moving fault that gave no value

The CI run of 1398462 failed its fault check. The planted S/H fault of that commit put the PMOS half of the negative hold-feedback gate on SHFB, and it was to fail the model's residue agreement row. At every corner the model bench exited 1 instead, because the ramp no longer reached code 0 and code 1023 and `measure/linearity.py` refuses such a record. A run without a value is an error and not a failed row, so the fault was not counted as caught. A scratch run at tt had shown a residue error of 301 mV, which means the fault broke the whole S/H.

The fault had been chosen for its size and not for what the row measures. The residue row compares the model with the transistors where the converter works, so the slip it must catch is one that leaves the converter converting but moves the transistors away from the model's equations.

The fault is now the S/H's OTA taking its output common-mode reference from VCMI in place of VCMO. Y1 then sits 0.3 V low, the converter still converts the whole ramp, and the residues of the d = +1 and d = -1 inputs lie 0.7 to 1.3 mV away from the model's. Scratch runs of the model bench gave a residue error of 1.27 mV at tt, 1.07 mV at ss_cold and 1.38 mV at ff_hot against the limit of 1 mV. Three other slips tried at tt moved the residue error by less than 0.2 mV (the S/H summing-node reset on VCMO, the S/H reset on the main phase, and the reference-switch lines on the early phase), and VCMI and VCMO swapped in the S/H's pin list gave 1.33 mV, no more than the chosen slip.
