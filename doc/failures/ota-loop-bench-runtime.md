# Loop bench on whole cells ran for minutes

The first version of ota_loop that builds every network from the sha and mx2 cells ran for 8 minutes at tt. Its operating point needed true gmin stepping (105 s) and each of the five AC sweeps took about 80 s with 22 amplifiers, 12 comparators and 11 test buses in the deck. The open-loop copies also drew their 10 uA bias current the wrong way, which left their outputs near 0.15 V. The deck now sets typical-corner levels inside every amplifier, solves with KLU, gives the open-loop copies only the mx2 cell and plain levels, and reads the common-mode gain at 1 Hz from two single-point sweeps. A run takes about 75 s at tt. A later version read every loop measure as out of interval, because the vectors were built in the plot of the last single-point sweep. The deck now selects the plot of a full sweep before it measures.
