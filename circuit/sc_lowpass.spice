* sc_lowpass
* p2 and p2b are brought out so that the converter samples vout only once C7's top plate has opened.
.subckt sc_lowpass vdd vss agnd clk en half trim0 trim1 trim2 trim3 vin vout p2 p2b
xbias vdd vss en trim0 trim1 trim2 trim3 ib1 ib2 bias_ref
xclock vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xcore vdd vss agnd vin vg1 u1 vg2 vout p1 p1b p1e p1eb p2 p2b p2e p2eb sc_core
xota1 vdd vss agnd vg1 u1 ib1 half ota
xota2 vdd vss agnd vg2 vout ib2 half ota

* agnd decoupling, 2 pF
* The switches dump up to a picocoulomb into agnd at each edge, and the reference buffer sits behind
* 1 kOhm, so agnd is held locally and settles within a few ns.
xdecouple agnd vss cap_cmim w=36.46u l=36.46u
.ends sc_lowpass
