* bench-only dc paths across C4 and C2, three decades below crossover and noiseless
rdc1 u1 vg1 50meg noisy=0
rdc2 vout vg2 50meg noisy=0
* top7 floats in phase 2 on the leakage of its open switch, and the operating point fell back on a transient
* one at tt and ss_cold. 1 GOhm to vin holds it at its sampled level and adds 1 nS on vg2, a twentieth of rdc2.
rdc7 xcore.top7 vin 1g noisy=0

* pins, clk held high for phase 1 and low for phase 2, half low unless a bench sets it
.param half=0
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference 0 {vagnd}
rreference reference agnd 1k
vclock clock 0 {vdd * (2 - phase)}
rclock clock clk 500
* the phase outputs of clkgen at the held phase: without them the operating point of its latch and delay chain
* fell back on a transient one at ss_cold in both phases and at tt in phase 2
.nodeset v(p1)={vdd * (2 - phase)} v(p2)={vdd * (phase - 1)}
venable enable 0 {vdd}
renable enable en 10k
vhalf half_level 0 {vdd * half}
rhalf half_level half 10k
vhigh high 0 {vdd}
rtrim3 high trim3 10k
rtrim2 vss trim2 10k
rtrim1 vss trim1 10k
rtrim0 vss trim0 10k
vsignal signal 0 {vagnd}
rsignal signal vin 1k

* converter load on vout in phase 2
xnsample vout p2 conv vss sg13_lv_nmos w=1u l=0.13u
xpsample vout p2b conv vdd sg13_lv_pmos w=2u l=0.13u
xcsample conv vss cap_cmim w=36.46u l=36.46u
rreset conv agnd 1g
