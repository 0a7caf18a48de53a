clkgen timing, non-overlap, skew, supply current and enable hold

.param vsup={vdd}
.param half={vdd/2}

* supplies and pins
vdd vdd 0 {vdd}
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 12.5u 5n 5n 12.495u 25u)
rclk clks clk 500
ven ens 0 pwl(0 {vdd} 101u {vdd} 101.005u 0)
ren ens en 10k

xdut vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* gates of the transmission gates and of the converter's sampling switch
cp1 p1 0 100f
cp1b p1b 0 100f
cp2 p2 0 110f
cp2b p2b 0 110f
cp1e p1e 0 50f
cp1eb p1eb 0 50f
cp2e p2e 0 50f
cp2eb p2eb 0 50f

.options method=gear reltol=1e-4
.save v(clk) v(en) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) i(vdd)

* clk starts low, so the operating point is phase 2. en falls at 101 us, ahead of the clk pulse at 112.5 us
.tran 10n 130u

* phase 1 ends after the clk fall at 50 us, phase 2 after the clk rise at 62.5 us
.meas tran t1f when v(p1)={half} fall=1 td=45u
.meas tran t1ef when v(p1e)={half} fall=1 td=45u
.meas tran t1bf when v(p1b)={half} rise=1 td=45u
.meas tran t1ebf when v(p1eb)={half} rise=1 td=45u
.meas tran t2r when v(p2)={half} rise=1 td=45u
.meas tran t2er when v(p2e)={half} rise=1 td=45u
.meas tran t2br when v(p2b)={half} fall=1 td=45u
.meas tran t2ebr when v(p2eb)={half} fall=1 td=45u

.meas tran t2f when v(p2)={half} fall=1 td=55u
.meas tran t2ef when v(p2e)={half} fall=1 td=55u
.meas tran t2bf when v(p2b)={half} rise=1 td=55u
.meas tran t2ebf when v(p2eb)={half} rise=1 td=55u
.meas tran t1r when v(p1)={half} rise=1 td=55u
.meas tran t1er when v(p1e)={half} rise=1 td=55u
.meas tran t1br when v(p1b)={half} fall=1 td=55u
.meas tran t1ebr when v(p1eb)={half} fall=1 td=55u

* smallest gap from the fall of one phase pair to the rise of the other
.meas tran gap12 param='min(t2r, t2er) - max(t1f, t1ef)'
.meas tran gap21 param='min(t1r, t1er) - max(t2f, t2ef)'
.meas tran nonoverlap_ns param='1e9 * min(gap12, gap21)'
.meas tran gapmax_ns param='1e9 * max(max(t2r, t2er) - min(t1f, t1ef), max(t1r, t1er) - min(t2f, t2ef))'

* latest phase edge after the middle of the clk edge, which the filter benches' breakpoint windows must hold
.meas tran chain_ns param='1e9 * max(max(t2r, t2er) - 50.0025u, max(t1r, t1er) - 62.5025u)'

.meas tran early_ns param='1e9 * min(t1f - t1ef, t2f - t2ef)'
.meas tran rise_lag_ns param='1e9 * min(t1r - t1er, t2r - t2er)'

.meas tran skew_ns param='1e9 * max(max(max(abs(t1f - t1bf), abs(t1r - t1br)), max(abs(t1ef - t1ebf), abs(t1er - t1ebr))), max(max(abs(t2f - t2bf), abs(t2r - t2br)), max(abs(t2ef - t2ebf), abs(t2er - t2ebr))))'

* three whole periods from 25 us
.meas tran iavg avg i(vdd) from=25u to=100u
.meas tran idd_ua param='-1e6 * iavg'

* en low from 101 us through the clk pulse at 112.5 us
.meas tran p1max max v(p1) from=102u to=130u
.meas tran p1emax max v(p1e) from=102u to=130u
.meas tran p2min min v(p2) from=102u to=130u
.meas tran p2emin min v(p2e) from=102u to=130u
.meas tran hold_ok param='(max(p1max, p1emax) < 0.1 * vsup) * (min(p2min, p2emin) > 0.9 * vsup)'

.end
