# OTA2 open loop outside the doublings

MX_RST was driven by phi1 early alone, so in every phi2 of acquisition, clock 62 included, OTA2 had neither its reset nor a feedback network. The converter testbench, given a check of Y2 outside the doublings, showed it in `ngspice` on the converter deck at tt with vin = 0.013281 and the landed phase generator and controller: Y2N reached 1.796 V and Y2P 0.016 V in the phi2 of clock 62, and the same swing repeated in each acquisition period, where the S/H samples and the test bus can show the residue. The code was still right, since the S/H and the next P1 do not read Y2 there. The phase generator now gates MX_RST with phi2 early and the latched acquisition enable as well, and the controller leaves the phi1 enables set during reset, as in acquisition, so OTA2 is held in reset on both phases whenever it is not doubling. The same run then kept Y2 between 0.84 and 0.96 V on both sides outside the doublings.
