filter_stop: attenuation of sc_lowpass at {fin} against 1 kHz, 100 mV peak each
.include $ROOT/circuit/sc_lowpass.spice
.include $ROOT/bench/filter_pins.spice
.param code=8

vsignal signal tone 0 sin(0 0.1 1k 0)
vstop tone 0 sin({vagnd} 0.1 {fin} 0)

.control
save v(clk) v(vin) v(vout) v(conv) v(xdut.p1) v(p2)
tran 0.5u 1.88m
wrdata filter_stop.dat v(clk) v(vin) v(vout) v(conv)
wrdata phases.dat v(clk) v(xdut.p1) v(p2)
rusage traniter tranpoints trantime
.endc
.end
