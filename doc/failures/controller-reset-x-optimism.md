# Reset test blind to unknown decisions in RTL

The reset test keeps DP and DN unknown until the comparators' first strobe, so that a decision read before its latch has fired shows as an unknown code. On a scratch copy of the controller that reads d(1) one edge early, before the first strobe, the RTL test still reported `unknown_outputs = 0`. The decision decode is an if statement, and an unknown condition in RTL takes the else branch, so the unknown became a known d = 0 and never reached CODE.

The test now also simulates the controller mapped to generic gates by Yosys, beside the RTL, where an unknown propagates through the gates as in silicon. The same scratch copy then gave an unknown CODE bit at the first code (`unknown_outputs = 1`), and the landed controller still gives none.
