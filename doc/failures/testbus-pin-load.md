# Test-bus pins loading the residue

With the test-bus pads raised from 1.5 pF to the 10 pF of a pad, its protection and a probe, and the residue selected (SEL = 01), `signoff sim signoff/olan_doubler.toml mx2_gain --corner tt --samples 0` gave 0.026 % gain error where the deselected bus gave 0.0023 %. The small bus switches put the 10 pF straight on Y2, so OTA2 slewed into it in every P4.

The first isolation placed 40 kohm of res_high_po between the inner bus and each pin. At tt the same bench with the resized OTA then gave 0.042 %, against 0.0065 % with the bus deselected. Above the pin's pole the 10 pF is a short, so OTA2's output sees 40 kohm in parallel with its own output resistance and its gain over a phase falls. With 400 kohm (res_high_po w=0.35 l=400) the bench gave 0.0069 %, so the pins now sit behind 400 kohm. They settle in about 4 us into 10 pF, which suits levels and a slowed clock. While a pin charges from VSSA, it draws the selected level over the 400 kohm, so a step to SEL = 11 loads the VCMO and VCMI taps until the pins have settled.
