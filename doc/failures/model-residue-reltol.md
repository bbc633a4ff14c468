# Residue deck of the model at a coarse reltol

To keep the model's command bench near one CPU-minute, its transient of the S/H and the drawn MX2 (model/residue.sp) was tried at three tolerances, each on a copy of the deck at tt with nominal devices. At reltol 3e-3 the run took 20 s, but the S/H output in P1 read 0.792474 V for an input of 0.79 V against 0.789995 V at reltol 2e-4, an error of 2.5 mV that would have gone straight into the residue the model is compared with. At reltol 1e-3 it took 25 s, and the P1 and P3 samples were within 0.15 mV and the residues within 0.07 mV of the 2e-4 run, which took 60 s. The deck runs at reltol 1e-3 with a 5 ns largest step. A 10 ns step cost the same time and moved the largest residue by 0.23 mV, so it was not kept.
