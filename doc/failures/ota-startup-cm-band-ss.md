# Start-up common mode outside the band for one sample at ss_cold

The first version of the new ota_startup checked the held start 2 ns before the end of the supply ramp and stopped every run, because VDDA was still 18 mV below its final value (signoff sim ota_startup at tt). The bench switches now open 20 ns after the ramp and the check reads the state 2 ns before that.

With mismatch at ss_cold (signoff sim ota_startup, 8 samples of two starts each), 3 of the 8 samples end with one start just outside the 10 mV band, at 10.3, 10.4 and 13.0 mV, and the others within 9 mV. The nominal common-mode error there is +2.4 mV and the per-device sensitivity deck gives a spread of 5.0 mV, so such instances are to be expected among 16. At tt and ff_hot all 16 starts end within 9.9 mV. After the start both summing nodes rest near 0.75 V rather than 0.6 V, so the tail source has only about 0.1 V at ss_cold, but the same deck at a 0.75 V input common mode gives the same spread. This miss is open. It needs a smaller spread from the CMFB mirror input, the largest contributor, without the gate capacitance on its node that costs the common-mode margin, or a smaller nominal error at ss_cold.
