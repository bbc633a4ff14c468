# Standard PMOS input pair out of range at ss_cold

A pfet_01v8 input pair (w=64 l=1) was tried against input offset, since its mismatch coefficient is about half that of the lvt device. At ss, -40 C and 1.62 V the pair needs more than 1 V of gate-source voltage at the 0.6 V input common mode. The tail node rose to 1.618 V, the tail source left saturation, and the scratch sensitivity deck read a 51 mV output shift for a 2.4 mV threshold step on a top source, so the first stage had lost its gain. The pair stays pfet_01v8_lvt and is made larger instead (w=64 l=1, eight fingers).
