# Controller bench judged SELA across a reset release

The first version of the controller bench checked that SELA follows SEL whenever no reset had been asserted since the last rising edge and RSTN was high at the check. A reset that ended between an edge and the check passed both tests, although that edge had come in reset and could not move SELA, so the first run against the model reported two failures (SELA 00 where SEL had been 11 and 10, both in clock 40). The bench now also requires RSTN to be high at the edge itself, and the run reported no failure.
