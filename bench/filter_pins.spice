* supplies and pins, full rate with half low unless a bench sets its own
.param half=0 period=25u enabled=1
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vagnd}
rreference reference agnd 1k
* clk starts high, so the operating point is taken in phase 1, where no plate floats
vclock clock 0 pulse({vdd} 0 {period / 2} 5n 5n {period / 2 - 5n} {period})
rclock clock clk 500
* phase 1 at the clkgen outputs: without it the operating point of its latch and delay chain fell back on a
* transient one at ss_cold
.nodeset v(xdut.p1)={vdd} v(p2)=0
venable enable 0 {vdd * enabled}
renable enable en 10k
vhalf half_level 0 {vdd * half}
rhalf half_level half 10k
vtrim3 level3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 level2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 level1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 level0 0 {vdd * (code - 2 * floor(code / 2))}
rtrim3 level3 trim3 10k
rtrim2 level2 trim2 10k
rtrim1 level1 trim1 10k
rtrim0 level0 trim0 10k
rsignal signal vin 1k

* time-step breakpoints every 20 ns for 620 ns after the middle of each clk edge
* A non-overlap ramp of clkgen otherwise lets one time step span the whole gate chain, and the kit's PSP, which
* has no Newton limiting, then diverges. The corners sit 2.5 ns off the clk corners, because breakpoints that
* coincide with them do not help. The window holds 1.4 times the chain that the ss delay tables give
* (sclp/breakpoints.py).
vbreak0 break0 0 pulse(0 1 {period / 2 + 2.5n} 20n 20n 20n {period / 2})
rbreak0 break0 0 1meg
vbreak1 break1 0 pulse(0 1 {period / 2 + 82.5n} 20n 20n 20n {period / 2})
rbreak1 break1 0 1meg
vbreak2 break2 0 pulse(0 1 {period / 2 + 162.5n} 20n 20n 20n {period / 2})
rbreak2 break2 0 1meg
vbreak3 break3 0 pulse(0 1 {period / 2 + 242.5n} 20n 20n 20n {period / 2})
rbreak3 break3 0 1meg
vbreak4 break4 0 pulse(0 1 {period / 2 + 322.5n} 20n 20n 20n {period / 2})
rbreak4 break4 0 1meg
vbreak5 break5 0 pulse(0 1 {period / 2 + 402.5n} 20n 20n 20n {period / 2})
rbreak5 break5 0 1meg
vbreak6 break6 0 pulse(0 1 {period / 2 + 482.5n} 20n 20n 20n {period / 2})
rbreak6 break6 0 1meg
vbreak7 break7 0 pulse(0 1 {period / 2 + 562.5n} 20n 20n 20n {period / 2})
rbreak7 break7 0 1meg

xdut vdd vss agnd clk en half trim0 trim1 trim2 trim3 vin vout p2 p2b sc_lowpass
.include wire_loads.spice

* converter: 2 pF that samples vout while p2 is high, holds, and is reset to agnd in mid phase 1
xnsample vout p2 conv vss sg13_lv_nmos w=1u l=0.13u
xpsample vout p2b conv vdd sg13_lv_pmos w=2u l=0.13u
vreset reset_source 0 pulse(0 {vdd} 3u 5n 5n 6u {period})
rreset reset_source reset 500
vresetb reset_b_source 0 pulse({vdd} 0 3u 5n 5n 6u {period})
rresetb reset_b_source reset_b 500
xnreset conv reset agnd vss sg13_lv_nmos w=1u l=0.13u
xpreset conv reset_b agnd vdd sg13_lv_pmos w=2u l=0.13u
xcsample conv vss cap_cmim w=36.46u l=36.46u

* defined start with both integrators at agnd
.ic v(xdut.u1)={vagnd} v(xdut.vg1)={vagnd} v(vout)={vagnd} v(xdut.vg2)={vagnd} v(conv)={vagnd}
