filter_1k: 1 kHz gain and distortion of sc_lowpass at 250 mV peak
.include $ROOT/circuit/sc_lowpass.spice
.include $ROOT/bench/filter_pins.spice
.param code=8
.param amplitude=0.25

vsignal signal 0 sin({vagnd} {amplitude} 1k 0)

.control
save v(clk) v(vin) v(vout) v(conv) v(xdut.p1) v(p2)
tran 0.5u 1.88m
wrdata filter_1k.dat v(clk) v(vin) v(vout) v(conv)
wrdata phases.dat v(clk) v(xdut.p1) v(p2)
rusage traniter tranpoints trantime
.endc
.end
