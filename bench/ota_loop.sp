ota_loop: loop gain of each integrator's OTA in the filter, switches held in phase {phase}
.param phase=1

.include $ROOT/bench/held_top.spice
.include $ROOT/bench/held_filter.spice
.include $ROOT/bench/loop_gain.spice
.end
