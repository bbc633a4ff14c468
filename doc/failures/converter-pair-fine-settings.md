# Converter pair: the 0.1 ns controller delay ran at the fine settings

The exact-code rows moved to `converter_pair`, which simulates the converter beside an undisturbed copy. In its first version the controller's d_cosim delay was the smaller of ctl_delay and 2 ns, and a buffer on each path added the rest. At ctl_delay = 0.1 ns the d_cosim delay was therefore under 1 ns. The shared converter control then chose the fine settings (0.2 ns step, 2 ns largest step, the configuration's reltol), because d_cosim cannot rewind, and coarse rejected steps fall back behind its last event. That one case took 752 s at tt in a run with other cases beside it, about 5 times as long as a pair run at 2 ns.

The controller now keeps a d_cosim delay of 2 ns and reads a copy of CLK that leads the converter's by 2 ns less ctl_delay. Its enables still leave 0.1 ns after the converter's own edge, and the copy's leave 2 ns after it. The case takes the coarse settings. It reads the comparators and SEL up to 1.9 ns early, and they settle a phase before the edge that takes them. The deck before and after, started together at ff_hot under /usr/bin/time (`signoff sim signoff/olan_doubler.toml converter_pair --corner ff_hot --at vin=0.013281 --at ctl_delay=1e-10 --at sel_step=1 --at sel_to=1 -j 1`), took 639 s and 122 s, a ratio of 5.2. Both gave the ideal code, with a shift against the copy of 2.4e-6 mV before and 1.9e-6 mV after. The plain converter deck reads CLK as before, and a run at tt gave the same held input and residue to the printed digits.
