# Converter bench reset released before the first clock edge

A trial of the first code after power-up released RSTN at 0.52 us, just after the supply ramp and before the clock's first edge at 0.6 us. VALID never rose. The controller runs in Icarus through d_cosim, where RSTN low from time zero gives the asynchronous reset no falling edge, so no register was reset until a clock edge arrived with RSTN still low, and none did. The controller's reset rule already asks for RSTN low over two rising edges of CLK. The power-up run (runs/power_up.toml) therefore starts the clock when the supply is up and releases RSTN at 0.9 us, after the edges at 0.5 and 0.75 us.
