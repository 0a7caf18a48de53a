power_down: supply current of sc_lowpass with en low and the clock running
.include $ROOT/circuit/sc_lowpass.spice
.include $ROOT/bench/filter_pins.spice
.param code=8
.param enabled=0

vsignal signal 0 {vagnd}

* Floating nodes of the powered-down blocks leave the operating point to ngspice's transient fallback at ss_cold
* and ff_hot, so the current is read over the last 16 periods of 1 ms, once the floating nodes have settled
* within 1 % (ss_cold moves by 14 % in the first 0.5 ms).
.control
save v(clk) i(vsupply)
tran 0.5u 1m
meas tran idd_avg avg i(vsupply) from=600u to=1m
let idd_na = -idd_avg * 1e9
echo "idd_na = $&idd_na"
rusage traniter trantime
.endc
.end
