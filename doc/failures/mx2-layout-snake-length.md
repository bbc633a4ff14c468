# Drawn doubler: folded resistors extracted short

With the heads connected, LVS failed on size alone: the OTA's 60 and 70 um resistors, drawn as two folded segments of half the length, were extracted as 55.97 and 65.97 um. In a folded resistor the contact heads lie inside the segment length, so each drawn body is about 4 um shorter than the sum of its segments. Those four resistors are now drawn straight, which extracts at their schematic length. The 540 um resistors of the CMFB divider stay folded in 18 segments of 30 um and are extracted at 538.05 um, 0.4 % short, inside the 1 % that LVS allows.
