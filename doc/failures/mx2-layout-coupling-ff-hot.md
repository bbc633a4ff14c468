# Drawn doubler: same-side coupling across CF_X at ff_hot

With the ground tracks and trunks of the earlier shielding, the extracted stage doubled with a gain error of 0.0218 to 0.0243 % at ff_hot over 8 mismatch samples (`signoff sim signoff/olan_doubler.toml mx2_gain --corner ff_hot --samples 8 -j 2 --out build/h1_ffhot_a0`), above the design target of 0.02 %. The summing nodes and Cf top plates coupled 1.40 fF among themselves across the two sides, 1.20 fF to the Cs and Cf bottom plates, 0.64 fF to VCMI and 2.74 fF to MXRST and CFX.

Scratch runs on copies of sample 6's extracted deck (0.0243 %) showed that the clock couplings do not matter and the coupling from a Cf top plate to a summing node does. Removing the same-side pairs (FA to XN and FB to XP, 1.01 fF) gave 0.0045 %, while removing the opposite-side pairs (FA to XP and FB to XN, 0.40 fF) raised the error to 0.0342 %. The bottom plates' 1.20 fF was worth 0.0044 % and VCMI's 0.64 fF 0.0009 %. A coupling from FA to XP carries the residue with the opposite sign to one from FA to XN, so the gain error follows the same-side sum less the opposite-side sum, about 0.029 % per fF at this sample.

Extractions of clipped windows of the layout placed the imbalance. In the array's middle gap each same-side pair had 0.24 fF against 0.20 fF opposite, because the stubs cross the tracks of both sides alike. The CF_X switches MXA and MXB with their taps added 0.26 and 0.28 fF to the same side and nothing to the other, and 0.18 fF of that lay inside each 1 um switch, mostly between the full-height metal 1 stripes of its source and drain.

The four summing-node switches (MXA, MXB, MRA and MRB) now keep metal 1 on each stripe only at the end where its strap leaves, the source at the foot and the drain at the head. This took 0.095 fF off each same-side pair and 0.09 fF off each VCMI coupling, with the devices, their footprints and the stage's area unchanged. The same-side sum less the opposite-side sum fell from 0.61 to 0.42 fF. The remaining 0.08 fF inside each switch is in its diffusion and local interconnect and stays with the device.

The drawing before and the one recorded attempt are compared below, with the couplings summed from Magic's netlist of the stage.

| Drawing | Change | Same / opposite side (fF) | Bottom plates, VCMI (fF) | ff_hot, 8 samples | ss_cold, 8 samples |
|---|---|---|---|---|---|
| before | none | 1.007 / 0.396 | 1.204, 0.638 | 0.0218 to 0.0243 % (build/h1_ffhot_a0) | not run here |
| attempt 1 | metal 1 kept at the strap end of the four switch stripes | 0.817 / 0.396 | 1.204, 0.449 | 0.0173 to 0.0195 % (build/h1_ffhot_a1) | 0.0125 to 0.0158 % (build/h1_sscold_a1) |
