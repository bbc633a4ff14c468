# Model ramp that missed the end codes

`signoff sim signoff/olan_doubler.toml model --corner tt --samples 2` ran the model's code-density ramp from -0.81 to 0.81 V, 6 LSB beyond each end of the range. Sample 2 put the converter about 8 LSB off centre (S/H offset 3.9 mV and loop offset 5.2 mV from its residue deck), so the ramp never reached code 0 and the linearity measurement refused the record, as it must when the first inner transition is unknown. The ramp now runs from -0.835 to 0.835 V, 22 LSB beyond each end, with the sample count scaled to keep the hits per code.
