# Stage bench stalled by behavioural switch lines

The first version of the drawn stage's own bench made its switch lines from behavioural sources, products of 0/1 phase waves, and fed IBIAS from an ideal current source. Run at tt on the schematic stage it reached only 0.74 us of its 3.6 us in 100 s; a 0.3 us copy with `rusage` showed 36 Newton iterations per time point, where mx2_gain takes about 4. With every line tied to a constant the same deck ran in 0.1 s, and with the lines detached from the stage it was fast too, so the behavioural lines driving the switch gates were the cause.

The lines are now piecewise-linear sources written by scripts/stage_phases.py, and IBIAS is sunk by a bench NMOS mirror as the bias block does. The bench then ran in about 4 s a corner.
