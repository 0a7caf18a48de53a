half_rate_loop: loop gain of each integrator's OTA in the filter with half high, switches held in phase {phase}
.param phase=1

.include $ROOT/bench/held_top.spice
.include $ROOT/bench/held_filter.spice
.param half=1
.include $ROOT/bench/loop_gain.spice
.end
