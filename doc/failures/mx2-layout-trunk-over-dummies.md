# Drawn doubler: side trunks over the dummy capacitors

In the first drawing, the metal 3 trunks that join each net's tracks were placed 2 um outside the outermost track. The tracks of the capacitor array end at the active units, so the trunks landed over the left column of dummy units, and Magic's full DRC reported the MIM spacing to unrelated metal 3 (capm.11). They are now placed outside the cell's bounding box, which includes the dummy ring.
