# Start-up slowed by the PMOS bias units

To cut the current mismatch, the PMOS current units of the OTA went from w=8 l=1.9 to w=16 l=3.8 while the full-scale replica and the doubled CMFB reference raised their number to 46. The IBIAS diode then charged about 20 pF of gate from the 10 uA of the bias block. The start-up to the 10 mV band took 1.64 us at ss_cold (ota_startup, nominal) against 0.79 us with the shorter units, and signoff sim mx2_gain at ss_cold gave a gain error of 24 %, because the S/H output was not yet up for the first input sample one microsecond after the ramp. The PMOS units are back to w=8 l=1.9, which costs about 0.6 mV of common-mode spread at ss_cold.
