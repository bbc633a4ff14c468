# Latch flip in the phase generator bench's long steps

With the clocked keeper in the enable latches, the phase generator bench at reltol 1e-3 and a 2 ns largest step read a non-overlap of 3.38 ns at tt, against 4.32 ns before. The sampling enable's latch had flipped to its new input 0.9 ns before its phase opened, in the one 0.29 ns step that also took the non-overlap feedback's edge, so SH_FB closed early. A 1 ns largest step removed that flip at tt but gave one of 2.51 ns at ff_hot. A run at reltol 1e-4 and 0.1 ns showed neither.

The step control bounds each capacitor's charge error by trtol times the sum of reltol times the charge and chgtol. With the default chgtol of 10 fC that bound is larger than the whole charge swing of a latch's storage node of a few femtofarads, so a step in which a latch changed state was accepted. A chgtol of 1 fC removed the flips at tt and ff_hot but not at ff, 125 C, 1.98 V with resistors and capacitors high, where the non-overlap read 4.31 ns against 5.74 ns at reltol 1e-4 and 0.1 ns.

The bench now sets chgtol to 0.1 fC. Every timing figure then came within 1.3 ps of the runs at reltol 1e-4 and 0.1 ns at tt, ff_hot and that crossing. It costs 2.28 times the CPU time of the same deck at the default chgtol, and with the enable cells the bench takes 2.89 times that of the version before the mend (medians of three pairs at tt, run in turn on this machine).
