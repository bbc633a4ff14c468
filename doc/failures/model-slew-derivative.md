# Slew rate read from the derivative of the residue

The first version of model/residue.sp took the OTA's slew rate as the largest slope of Y2 in the P4 of the largest residue, from the derivative of the waveform. At tt with nominal devices it read 19, 40 and 130 V/us at reltol 3e-3, 1e-3 and 2e-4, because the slope between two time points follows the step that the simulator chose. The deck now reads the times at which Y2 passes 10 % and 60 % of its final value and takes the mean slope between them (37.6 V/us at reltol 1e-3, 37.6 V/us with a 10 ns step). That slope is a little under the true slew rate, so the model errs towards more slewing.
