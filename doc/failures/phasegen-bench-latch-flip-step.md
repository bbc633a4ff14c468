# Latch flip in the phase generator bench's long steps

With the clocked keeper in the enable latches, the phase generator bench at reltol 1e-3 and a 2 ns largest step read a non-overlap of 3.38 ns at tt, against 4.32 ns before. The sampling enable's latch had flipped to its new input 0.9 ns before its phase opened, in the one 0.29 ns step that also took the non-overlap feedback's edge, so SH_FB closed early. A 1 ns largest step removed that flip at tt but gave one of 2.51 ns at ff_hot. A run at reltol 1e-4 and 0.1 ns showed neither.

The step control judges the charge error against chgtol, 10 fC by default, which is more than the whole charge swing of a latch's storage node of about 2 fF. The node could therefore change state within an accepted step. The bench now sets chgtol to 1 fC. At tt and ff_hot every timing figure then came within 2 ps of the run at 1e-4 and 0.1 ns, at 1.29 times the CPU time of the same deck at the default chgtol (the median of three pairs at tt, run in turn on this machine). With the enable cells as well, the bench took 1.73 times the CPU time of the landed one at tt, measured the same way.
