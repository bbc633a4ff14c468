# Start-up bench hold switch at the fast cold corner

The start-up bench holds the hi copy's Y1 at VDDA through the supply ramp with a bench switch, and fails when Y1 is more than 50 mV below VDDA at the release. The crossing run of ota_startup at ff, -40 C and 1.98 V (`make crossings`) stopped there: Y1 sat at 1.917 V with VDDA at 1.98 V, because the OTA's output stage sinks enough current against the hold that the switch's 10 ohm dropped 63 mV. The hold switch is now 0.1 ohm. The same crossing then held Y1 at 1.979 V and settled in 0.613 us.
