# Phase generator testbench idle in acquisition

The phasegen testbench held ENP13 and ENP1 low in acquisition and raised ENP1 for the phi1 of P1 only. The controller holds ENP13 high at all times and ENP1 high in every phi1 but that of P3. In the testbench, MX_RST, CS_IN, CF_X and CF_CM were therefore idle in the phi1 of every acquisition clock, which is 46 of the 64 clocks of a frame. MX_RST was also never timed where it passes from phi1 early to phi2 early, which keeps OTA2 in reset through acquisition.

The enable sources now follow the controller, and the expected levels of MX_RST, CS_IN, CF_X and CF_CM were derived again from the gate equations of the phase generator. The acquisition edges now count in the early-lead figure and in the MX_RST to CS_IN lead. With `signoff sim signoff/olan_doubler.toml phasegen --corner tt`, the shortest lead is now found at an acquisition edge (2.278 ns, where the old enables gave 2.282 ns). Every phase row is met at tt, ss_cold, ff_hot and the five crossings. The planted fault with CF_X on the main phi2 still fails the early-lead row at tt, ss_cold and ff_hot.
