* estimated wire loads between the blocks of xdut, on its inner nets and on the pins that join blocks
* Each is at least the capacitance that the drawn macro's extraction adds to its net (python3 -m sclp.wire_loads).
* Benches of the extracted macro, which carries its own wiring, set wireloads=0.
.param wireloads=1
cw_ib1 xdut.ib1 vss {50e-15 * wireloads}
cw_ib2 xdut.ib2 vss {35e-15 * wireloads}
cw_p1 xdut.p1 vss {20e-15 * wireloads}
cw_p1b xdut.p1b vss {20e-15 * wireloads}
cw_p1e xdut.p1e vss {10e-15 * wireloads}
cw_p1eb xdut.p1eb vss {10e-15 * wireloads}
cw_p2 p2 vss {20e-15 * wireloads}
cw_p2b p2b vss {20e-15 * wireloads}
cw_p2e xdut.p2e vss {10e-15 * wireloads}
cw_p2eb xdut.p2eb vss {10e-15 * wireloads}
cw_vg1 xdut.vg1 vss {4e-15 * wireloads}
cw_vg2 xdut.vg2 vss {3e-15 * wireloads}
cw_u1 xdut.u1 vss {4e-15 * wireloads}
cw_vout vout vss {6e-15 * wireloads}
cw_agnd agnd vss {30e-15 * wireloads}
cw_vin vin vss {4e-15 * wireloads}
cw_en en vss {30e-15 * wireloads}
cw_half half vss {25e-15 * wireloads}
cw_clk clk vss {10e-15 * wireloads}
cw_trim0 trim0 vss {6e-15 * wireloads}
cw_trim1 trim1 vss {6e-15 * wireloads}
cw_trim2 trim2 vss {6e-15 * wireloads}
cw_trim3 trim3 vss {6e-15 * wireloads}
