# Linearity test records that rounded two gains together

With ramps of 16720 samples, the records of the converters with doubling gains of 1.998 and 2.002 printed the same worst INL, 0.3378 LSB, in the first run of tests/test_linearity.py. The two gain errors give nearly mirror-image transfer curves, with true worst INL of 0.3166 and 0.3165 LSB, so the ramp's sampling decided the printed figure and that length rounded both to the same value. The ramps now have 16711 samples, which give 0.3316 and 0.3557 LSB, and the test asserts that the two figures differ, so a length that rounds them together fails.
