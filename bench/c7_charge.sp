c7 gate charge into vg2 when phase 1 ends, vin held at {vsig}
.param vsig=0.45

* supplies and pins; clk starts high and falls at 12.5 us
vsupply vdd 0 {vdd}
vground vss 0 0
vclock clock 0 pulse({vdd} 0 12.5u 5n 5n 12.495u 25u)
rclock clock clk 500
venable enable 0 {vdd}
renable enable en 10k

* the switched capacitors with ideal sources on vin, both outputs and both virtual grounds
vinput vin 0 {vsig}
vfirst u1 0 {vagnd}
vsecond u2 0 {vagnd}
vgate1 vg1 0 {vagnd}
vgate2 vg2 0 {vagnd}
vagnd agnd 0 {vagnd}
xclock vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xcore vdd vss agnd vin vg1 u1 vg2 u2 p1 p1b p1e p1eb p2 p2b p2e p2eb sc_core
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p1e p1e vss 10f
cw_p1eb p1eb vss 10f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_p2e p2e vss 10f
cw_p2eb p2eb vss 10f

.control
save v(vdd) v(p1) v(p1e) i(vgate2)
tran 1n 13.5u 11u
* the window opens after the early edge and closes before phase 2's own edges
meas tran supply find v(vdd) at=12u
let half = supply / 2
meas tran early when v(p1e)=$&half fall=1
meas tran late when v(p1)=$&half fall=1
let start = late - 20n
let stop = late + 150n
meas tran charge integ i(vgate2) from=$&start to=$&stop
let lead_ns = (late - early) * 1e9
let charge_fc = charge * 1e15
echo "lead_ns = $&lead_ns"
echo "charge_fc = $&charge_fc"
.endc
.end
