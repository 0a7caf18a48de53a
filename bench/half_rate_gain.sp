half_rate_gain: 500 Hz gain and distortion of sc_lowpass at 250 mV peak, 20 kHz clock with half high
.include $ROOT/circuit/sc_lowpass.spice
.include $ROOT/bench/filter_pins.spice
.param code=8
.param half=1 period=50u

vsignal signal 0 sin({vagnd} 0.25 500 0)

* 35 periods of settling and 40 of fit, as at the full rate
.control
save v(clk) v(vin) v(vout) v(conv) v(xdut.p1) v(p2)
tran 0.5u 3.76m
wrdata half_rate_gain.dat v(clk) v(vin) v(vout) v(conv)
wrdata phases.dat v(clk) v(xdut.p1) v(p2)
rusage traniter tranpoints trantime
.endc
.end
