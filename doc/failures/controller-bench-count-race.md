# Controller benches reset one clock late

The reset test and the controller bench place each mid-frame reset by their own frame count, which a nonblocking assignment moves at the rising clock edge. Both benches first waited for the edge and compared the count at once, while it still held the clock before the edge, so every reset landed in the clock after the one named. A line printed with the clock at each reset, in runs of `benches/controller_sim.py` for both benches, showed it: the controller bench asked for clocks 10, 44, 50, 55, 61, 62, 63, 0 and 43, and the reset test for 0, 20, 43, 44, 47, 53, 61, 62 and 63, and each reset came one clock later. The runs passed, but clock 62 and the sampling clock 43 had not been covered as intended.

Both benches now wait 0.1 ns after the edge before they read the count. The same printed lines then showed every reset in the clock named.
