# Larger Miller capacitor slowed the doubling

A Cc of about 1.1 pF (w=23) bought the common-mode margin for larger CMFB pairs and a longer mirror. The loop crossover in P2 fell from about 28 to 18 MHz, and signoff sim mx2_gain at ss_cold (nominal devices) gave a gain error of 0.0327 % for the d = +1 pair, against 0.0073 % with the OTA as it was before this work and 0.0096 % with the same sizes but Cc back at 0.6 pF. Cc is about 0.6 pF again (w=17.2), and the CMFB pairs and mirror went back to w=4 l=1.4 and w=12 l=1 to keep the common-mode margin above 55 degrees at ff_hot.
