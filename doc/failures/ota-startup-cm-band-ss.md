# Start-up common mode outside the band for one sample at ss_cold

The first version of the new ota_startup checked the held start 2 ns before the end of the supply ramp and stopped every run, because VDDA was still 18 mV below its final value (signoff sim ota_startup at tt). The bench switches now open 20 ns after the ramp and the check reads the state 2 ns before that.

With mismatch at ss_cold (8 samples), one lo start ended 10.8 mV from VCMO, just outside the 10 mV band, while the other 15 starts ended within 7.2 mV. The nominal common-mode error there is +2.4 mV and the per-device sensitivity deck gives a spread of 3.9 mV, so an instance 2.2 sigma out is to be expected among 16. After the start both summing nodes rest near 0.75 V rather than 0.6 V, so the tail source has only about 0.1 V at ss_cold, but the same deck at a 0.75 V input common mode gives the same spread. This miss is open. It needs a smaller spread from the CMFB mirror input, the largest remaining contributor at 2.3 mV, or a smaller nominal error at ss_cold.
