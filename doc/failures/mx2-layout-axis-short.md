# Drawn doubler: mirrored halves touching at the axis

The first GDS of the doubler stage shorted OUTP to OUTN, which `signoff extract signoff/mx2.toml mx2` reported as "the ports OUTP and OUTN are shorted". The row of OTA capacitors has no centre device, so its two mirrored halves both started at the axis, and the metal 3 bottom plates of the compensation capacitors CCP and CCN touched there. Magic's net search between the two port labels showed the path through the two plates. The halves now stand apart at the axis by the device spacing. A gap of 1.2 um then broke the n-well spacing rule (1.27 um) between the halves of the PMOS rows in Magic's full DRC, so the spacing between devices was raised to 1.5 um.
