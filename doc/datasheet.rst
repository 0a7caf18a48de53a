sc_lowpass datasheet
====================

sc_lowpass is a hard macro for IHP SG13G2 that band-limits one sensor channel to 4 kHz ahead of a slow
converter. It is a second-order Cauer lowpass built as a two-integrator switched-capacitor biquad with a
feed-forward capacitor that places a transmission zero at 13.9 kHz. It runs from a 40 kHz clock and a 1.08 to
1.32 V supply, single-ended around a 0.45 V analog ground (agnd), over -20 to 85 C. The corner frequency is set
by capacitor ratios and the clock, so it does not follow the absolute values of the kit's resistors and
capacitors. The two OTAs are biased from a constant-gm reference that is trimmed once in production at 27 C
with the program that ships with the macro.

The macro can also run from a 20 kHz clock with its half pin high. The response then moves down by one half in
frequency, to a 2 kHz edge, and each OTA draws half its current. A small control block, sc_ctrl, makes the
macro's clock at either rate from the chip's 40 kHz clock, synchronises the enable, rate and trim requests of the
chip's host and tells the host when the output is valid.

Operation
---------

Phase 1 lasts while clk is high and phase 2 while it is low. In phase 1 the first integrator's input
capacitors sample vin and u2, and the second integrator takes the charge of u1 and of its damping capacitor.
In phase 2 the first integrator takes the charges sampled in phase 1. The output vout is the second
integrator's output. It settles early in phase 2 and holds until the rising clk edge, so a converter must
sample it while p2 is high and finish before clk rises. The response of the capacitor counts is

.. math::

   H(z) = -\frac{C_4 C_7 z^2 + (C_1 C_6 - 2 C_4 C_7) z + C_4 C_7}
                {C_4 (C_2 + C_5) z^2 + (C_1 C_3 - C_4 C_5 - 2 C_2 C_4) z + C_2 C_4}

with vin sampled at the falling clk edge and vout read at the next rising edge, which is the response of the
sampled charge equations. It is equation (5.97) of Example 5.11 in "Chapter 5. Filter realization" (in Czech),
section 5.2.5, "Switched-capacitor filters", with an inverting sign.

.. list-table:: Capacitors (units of 0.1 pF)
   :header-rows: 1

   * - Capacitor
     - Specified (pF)
     - Units
     - Role
   * - C1
     - 6.89
     - 68
     - u1 into the second integrator
   * - C2
     - 5.75
     - 59
     - second integrator
   * - C3
     - 3.54
     - 35
     - u2 back into the first integrator
   * - C4
     - 6.89
     - 67
     - first integrator
   * - C5
     - 5.26
     - 53
     - damping of the second integrator
   * - C6
     - 3.16
     - 31
     - vin into the first integrator
   * - C7
     - 1.00
     - 10
     - vin forward into the second integrator (transmission zero)

The counts were chosen to maximize the least attenuation at 12, 14, 16 and 19 kHz. Their ideal 1 kHz gain is
-0.851 dB, 0.062 dB below the -0.789 dB of the specified capacitors, with 1.050 dB of passband ripple to 4 kHz
(1.002 dB for the specified values) and 30.45 dB of least attenuation (30.14 dB), all from H(z) above as
sclp/capacitors.py evaluates it, with no simulation. Every gain figure below is
taken against the response of the counts.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - agnd
     - input
     - 0.45 V from the chip's reference buffer, up to 1 kOhm source impedance
   * - clk
     - input
     - from sc_ctrl's filter_clk; 40 kHz, or 20 kHz with half high, 50 % duty, phase 1 while high
   * - en
     - input
     - from sc_ctrl; low powers the reference down and holds phase 2
   * - half
     - input
     - from sc_ctrl; high halves the current of each OTA for the 20 kHz clock
   * - trim0 to trim3
     - input
     - from sc_ctrl, static trim code with trim3 as the MSB, 1000 after reset
   * - vin
     - input
     - agnd plus at most 250 mV peak, up to 1 kOhm source impedance
   * - vout
     - output
     - valid through phase 2, read at the end of phase 2; the figures hold for a converter sampling
       capacitor of at most 2 pF, the bench converter's; a 10 pF converter fails OTA2's phase margin at
       ff_hot with half high (Converter timing)
   * - p2, p2b
     - output
     - phase 2 and its complement, for the converter's sampling gate

Converter timing
----------------

The converter's sampling capacitor must connect to vout only while p2 is high, and it must be reset in
phase 1. C7's top plate opens at the start of phase 2. A converter clocked from the low phase of clk alone
connects before that plate has opened and reads about 9 mV low. The macro's benches model the converter as a
2 pF capacitor behind a kit transmission gate (L = 0.13 um, top-plate sampled) driven by p2 and p2b, reset to
agnd 3 us into phase 1. The figures of this datasheet are read at vout 100 ns before the rising clk edge that
ends phase 2, with that converter as vout's load.

The figures hold for a converter sampling capacitor of at most 2 pF, the bench converter's. A larger capacitor
loads OTA2 in phase 2, and a 10 pF converter fails OTA2's phase margin at ff_hot with half high: 52.5 deg against
the limit of 55 deg. That figure comes from a loop run outside the project's benches, which carry only the 2 pF
converter: the macro with its blocks extracted, clk held in phase 2, OTA2's loop broken at its output by double
injection, agnd and vin through 1 kOhm, the trimmed code (0100 at ff), and the bench converter's gate loaded by
10 pF. With 10 pF it gave 55.5 deg at ff_hot at the full rate, and tt and ss_cold kept 57.6 and 65.6 deg;
with 5 pF every case at tt, ss_cold and ff_hot, both rates, kept at least 64 deg. Every other row was run with
the 2 pF converter only.

The converter's own samples, read 1 us after the rising clk edge, carry the charge that its gate releases when p2
falls, and that charge follows the signal. A minimum-length gate in the customer's converter therefore adds
distortion and a gain offset of its own, as the bench converter does in the run of the electrical
characteristics:

=======  ===========  ============  ===========  ============
Corner   Gain error   Gain error    THD at vout  THD in the
         at vout      in the        (dBc)        converter
         (dB)         converter                  (dBc)
                      (dB)
=======  ===========  ============  ===========  ============
tt       +0.0078      +0.0022       -83.1        -79.9
ss_cold  +0.0061      +0.0011       -77.1        -71.7
ff_hot   +0.0087      +0.0124       -80.3        -77.0
=======  ===========  ============  ===========  ============

The converter's attenuation readings agree with vout's within 0.005 dB.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - phase edge after the clk edge that starts it
     - at most 376.6 ns (ss_cold), 274.5 ns (tt, 279.6 ns over its mismatch samples), 217.0 ns (ff_hot)
     - filter_1k and filter_stop in the run of the electrical characteristics, every block extracted
   * - non-overlap of p1 and p2
     - at least 164.3 ns at ff_hot on the extracted clkgen; 187 to 267 ns at the four crossings and 158 ns at
       ff_hot on the schematic
     - clk_nonoverlap of ``signoff run signoff/clkgen.toml`` on 2026-12-25; clkgen_timing on the schematic, by
       ``make crossings`` and when clkgen's delay node was sized (design notes)
   * - latest phase edge after the clk edge, clkgen alone
     - 378.0 ns at ss_cold on the extracted clkgen, against at most 500 ns
     - clk_chain of ``signoff run signoff/clkgen.toml`` on 2026-12-25

Control logic
-------------

sc_ctrl (rtl/sc_ctrl.sv, synthesisable SystemVerilog) runs on the chip's 40 kHz clock at either rate. It makes
the macro's clock and drives its en, half and trim pins from a host that runs on another clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the chip's 40 kHz clock
   * - rst_n
     - input
     - reset, active low; asserted at once, released on clk through two stages
   * - en_req
     - input
     - enable request from the host's clock domain
   * - half_req
     - input
     - rate request from the host's clock domain, high for 20 kHz
   * - trim_we
     - input
     - trim write strobe from the host's clock domain
   * - trim_d[3:0]
     - input
     - code to write, trim_d[3] is the MSB
   * - filter_clk
     - output
     - to the macro's clk; clk with half low, clk divided by two with half high
   * - en
     - output
     - to the macro's en; follows en_req on the third rising clk edge
   * - half
     - output
     - to the macro's half; follows half_req at the first period boundary after its two-stage synchroniser
   * - trim[3:0]
     - output
     - to trim3 to trim0; 1000 after reset, changed only by a write
   * - ready
     - output
     - high from 64 periods of filter_clk (1.6 ms, or 3.2 ms at the half rate) after en rises or the rate
       switches, until en falls or the rate switches

Write rule. A write starts at the rising edge of trim_we, which passes a two-stage synchroniser. trim_d is
sampled on the clk edge at which the synchronised strobe rises and loaded into the trim register on the next
edge. The host must hold trim_we and trim_d for at least three clk periods (75 us). A shorter strobe may be lost;
while trim_d is held it stores either the new code or none, never another value. The register keeps its code
while en is low, and returns to 1000 on every reset, so the host writes the trimmed code after each reset.

Rate. filter_clk is the exclusive OR of a flip-flop that toggles on every rising clk edge and one that copies
it on every falling edge at the full rate and holds at the half rate. Only one input of the gate moves at an
edge, so the macro's clock cannot glitch, and each of its phases lasts half a period of its rate. half_req
passes a two-stage synchroniser, and the rate switches on the next rising clk edge at which filter_clk starts a
period. half, the new clock and the fall of ready move on that edge, so the macro never sees a runt phase and the
converter takes no sample of the transient as valid. The trim write rule is the same at either rate, because the
logic never changes its own clock. sc_ctrl is placed beside the macro by the chip's flow, and filter_clk is
timed there as a clock generated from clk.

Ready. ready rises 64 periods of filter_clk after en rises or the rate switches (1.6 ms at 40 kHz, 3.2 ms at
20 kHz). The filter benches take their figures from 35 clock periods after a start with both integrators at
agnd, and ctrl_bench fits the model's output from the period on which ready rises (within 0.1 dB of the counts'
gain at 1 kHz at the clock of the fit). While en is low the reference is off, the clock generator holds phase 2,
and the model's vout sits at agnd.

Electrical characteristics
--------------------------

Every figure below is from ``make signoff`` (``make extract``, then ``signoff run signoff/sc_lowpass.toml``) at
commit 29582a2 on this machine on 2026-12-25, SIGNOFF PASS. "Extracted blocks" means all four leaf blocks
extracted from their layouts with their wire capacitances (``parasitics = "c"``): sc_core as its capacitance
matrix, and ota, bias_ref and clkgen as Magic's netlists with their parallel fingers folded into the schematic's
transistors (``make extract``). The wire loads between blocks are the estimates of bench/wire_loads.spice, each
at least what the drawn macro's extraction adds to its net. Gain, THD and attenuation are read at vout 100 ns
before the end of phase 2, with the bench converter as its load (Converter timing). Least and greatest are taken
over the corners and samples of the row. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V,
-20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). The gain rows are taken against the counts'
response at the clock of the run (-0.851 dB at 1 kHz with a 40 kHz clock, and the same at 500 Hz with a 20 kHz
clock), and the filter benches run at the reset code 1000.

.. list-table::
   :header-rows: 1
   :widths: 26 22 14 9 9 20

   * - Parameter
     - Conditions
     - Limit
     - Least
     - Greatest
     - Bench, source
   * - 1 kHz gain minus the counts' response, tt (function_tt)
     - 250 mV peak
     - -0.3 to 0.3 dB
     - +0.0078
     - +0.0078
     - filter_1k, extracted blocks
   * - 1 kHz gain minus the counts' response (gain_1k)
     - 250 mV peak, tt, ss_cold, ff_hot
     - -0.3 to 0.3 dB
     - +0.0061
     - +0.0087
     - filter_1k, extracted blocks
   * - 1 kHz gain minus the counts' response, mismatch (gain_1k_mismatch)
     - 8 fixed-seed samples, tt
     - -0.3 to 0.3 dB
     - +0.0019
     - +0.0108
     - filter_1k, extracted blocks
   * - attenuation against the 1 kHz gain (atten)
     - 12, 14, 16 and 19 kHz, 100 mV peak each, every corner
     - at least 28 dB
     - 30.21
     - 54.84
     - filter_stop, extracted blocks
   * - attenuation, stretch (atten_stretch)
     - as atten
     - at least 30 dB
     - 30.21
     - 54.84
     - filter_stop, extracted blocks
   * - supply current after trim (supply)
     - tt, 1.2 V, 27 C
     - 1 to 20 uA
     - 9.96
     - 9.96
     - trim, extracted blocks
   * - supply current after trim, stretch (supply_stretch)
     - tt, 1.2 V, 27 C
     - at most 10 uA
     - 9.96
     - 9.96
     - trim, extracted blocks
   * - I_REF after trim (ref_trim)
     - 27 C, 1.2 V, tt, ss, ff
     - 0.95 to 1.05 uA
     - 0.986
     - 0.997
     - trim, extracted blocks
   * - THD (thd)
     - 1 kHz, 250 mV peak, tt
     - at most -55 dBc
     - -83.1
     - -83.1
     - filter_1k, extracted blocks
   * - output noise, 0 to 4 kHz (noise, estimate)
     - ss, 1.08 V, 85 C
     - at most 250 uV
     - 105.4
     - 105.4
     - noise, extracted blocks
   * - phase margin of OTA1 (pm_int1)
     - real load, both phases, every corner
     - at least 55 deg
     - 81.0
     - 91.2
     - ota_loop, extracted blocks
   * - phase margin of OTA2 (pm_int2)
     - real load, both phases, every corner
     - at least 55 deg
     - 74.6
     - 90.9
     - ota_loop, extracted blocks
   * - 500 Hz gain minus the counts' response at 20 kHz (gain_half_rate)
     - 20 kHz clock, half high, 250 mV peak, every corner
     - -0.3 to 0.3 dB
     - +0.0062
     - +0.0084
     - half_rate_gain, extracted blocks
   * - attenuation against the 500 Hz gain (atten_half_rate)
     - 20 kHz clock, half high, 6, 7, 8 and 9.5 kHz, 100 mV peak each, every corner
     - at least 28 dB
     - 30.21
     - 53.71
     - half_rate_stop, extracted blocks
   * - THD at the half rate (thd_half_rate)
     - 20 kHz clock, half high, 500 Hz, 250 mV peak, tt
     - at most -55 dBc
     - -83.2
     - -83.2
     - half_rate_gain, extracted blocks
   * - phase margin of OTA1, half high (pm_int1_half_rate)
     - real load, both phases, every corner
     - at least 55 deg
     - 74.6
     - 84.9
     - half_rate_loop, extracted blocks
   * - phase margin of OTA2, half high (pm_int2_half_rate)
     - real load, both phases, every corner
     - at least 55 deg
     - 71.1
     - 81.9
     - half_rate_loop, extracted blocks
   * - I_REF after start-up (startup)
     - vdd or en ramp of 1 us or 1 ms, every corner
     - at least 0.5 uA
     - 0.72
     - 1.32
     - bias_startup, extracted blocks
   * - model's 1 kHz gain minus the transistors' (model_gain)
     - 250 mV peak, every corner
     - -0.2 to 0.2 dB
     - -0.0148
     - -0.0108
     - model, its parameters and filter_1k on the extracted blocks
   * - failed checks of ctrl_bench (ctrl_bench)
     -
     - 0
     - 0
     - 0
     - ctrl_bench, logic and model
   * - outputs unknown after reset (ctrl_reset)
     -
     - 0
     - 0
     - 0
     - ctrl_reset, logic
   * - setup slack (ctrl_setup)
     - slow and fast libraries, 5 % derate
     - at least 0 ns
     - 4.642
     - 4.855
     - ctrl_flow, routed logic
   * - hold slack (ctrl_hold)
     - slow and fast libraries, 5 % derate
     - at least 0 ns
     - 0.1039
     - 0.3139
     - ctrl_flow, routed logic
   * - routing violations (ctrl_route)
     -
     - 0
     - 0
     - 0
     - ctrl_flow, routed logic

ctrl_setup and ctrl_hold come from one run of the flow, which prints the worse corner of each; the slow and fast
figures (4.642 and 4.855 ns of setup slack, 0.3139 and 0.1039 ns of hold slack) are from ``make ctrl`` on the same
logic. The noise row is an estimate, because ngspice has no periodic noise analysis: the kT/C noise of each
switched capacitor through its noise gain (41.1 uV) and each OTA's noise from .noise in the held phases, folded
on its own crossover (OTA1 75.7 uV, OTA2 60.7 uV).

Attenuation of each run (dB), filter_stop on the extracted blocks:

.. list-table::
   :header-rows: 1

   * - Corner
     - 12 kHz
     - 14 kHz
     - 16 kHz
     - 19 kHz
   * - tt
     - 30.63
     - 53.95
     - 34.20
     - 30.24
   * - ss_cold
     - 30.60
     - 54.82
     - 34.26
     - 30.28
   * - ff_hot
     - 30.68
     - 53.48
     - 34.15
     - 30.21

.. figure:: response.png
   :width: 80 %

   The counts' ideal sampled response with the stopband points of filter_stop at every corner (extracted blocks).

Second clock rate
-----------------

With half high and a 20 kHz clock, the charge equations, the capacitors and the switches stay as they are, so
H(z) is unchanged and every frequency of the response moves down by one half. The passband reference moves to
500 Hz, the notch to 6.95 kHz and the stopband test points to 6, 7, 8 and 9.5 kHz. Each OTA's bias diode takes
two more 4 um by 4 um units, switched in at their sources, so every branch of the OTA carries half its current.
The phases last 25 us instead of 12.5 us, and an OTA with half the unity-gain frequency and half the slew rate
settles through the same number of time constants as at the full rate. The trim is made at the full rate, and at
the half rate each OTA's current is the trimmed one divided by the fixed device ratio, so the trim procedure does
not change. sc_ctrl switches the rate (Control logic).

The limited rows of the half rate are in the table of electrical characteristics. Attenuation of each run (dB),
half_rate_stop on the extracted blocks, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 6 kHz
     - 7 kHz
     - 8 kHz
     - 9.5 kHz
   * - tt
     - 30.59
     - 53.29
     - 34.21
     - 30.23
   * - ss_cold
     - 30.53
     - 53.69
     - 34.28
     - 30.27
   * - ff_hot
     - 30.65
     - 53.13
     - 34.16
     - 30.21

.. figure:: response_half.png
   :width: 80 %

   The counts' ideal sampled response at a 20 kHz clock with the stopband points of half_rate_stop at every
   corner (extracted blocks).

Figures that no limit judges, each from ``signoff sim`` of its bench on this machine on 2026-12-24, with sc_core
extracted and bias_ref, the OTAs and clkgen as schematics:

.. list-table::
   :header-rows: 1
   :widths: 32 26 14 28

   * - Quantity
     - Conditions
     - Value
     - Bench
   * - supply current at the half rate
     - tt, 1.2 V, 27 C, half high, code 8 picked by the trim program at the full rate
     - 6.73 uA (budget 7 uA; 9.93 uA at the full rate)
     - half_rate_supply (``make half-rate-supply``)
   * - share of I_REF in the two original diode units of OTA1
     - as above
     - 0.502
     - half_rate_supply
   * - output noise, 0 to 2 kHz (estimate)
     - ss, 1.08 V, 85 C, 20 kHz clock, half high
     - 105.1 uV (OTA1 75.4, OTA2 60.6, kT/C 41.0)
     - half_rate_noise (``make half-rate-noise``)

The noise estimate hardly moves with the rate. The kT/C noise folds into a band that halves with the clock, as
the signal band does. Each OTA's white noise density doubles with half its transconductance while its crossover,
and with it the folded bandwidth, halves.

Netlist views
-------------

The main rows on three netlist views, least and greatest over the corners at which each row is judged.
"Schematics" is every block on its schematic, from ``make views-schematic`` (``signoff sim
signoff/sc_lowpass.toml ... --schematic --samples 0`` of filter_1k, filter_stop, trim, noise, ota_loop,
half_rate_gain and half_rate_stop at tt, ss_cold and ff_hot) on this machine on 2026-12-25, doc/views_schematic.csv.
"Extracted blocks" is the run of the electrical characteristics, with every block extracted and the benches'
estimated wire loads between blocks, doc/views_extracted.csv. "Extracted macro" is the drawn macro as one
extracted cell with its own wiring and the wire loads off, from ``make views-macro`` (``signoff sim
bench/macro_views.toml`` of filter_1k, filter_stop at 12 and 19 kHz, half_rate_gain, and half_rate_stop at 9.5
kHz, at tt, ss_cold and ff_hot) at commit ac8e600 on this machine on 2026-12-25, doc/views_macro.csv. All three
read gain, THD and attenuation at vout and run at the same solver options. The blocks' shift is the larger move
of either end of the range from the schematics, divided by the schematics' distance from the nearer limit. The
macro's shift is taken the same way from the extracted blocks, over the corners and frequencies at which the
macro was run. The table is written by ``make views`` (``python3 -m sclp.views``).

.. include:: views_table.rst

No row moves by more than a hundredth of its margin between the extracted blocks and the extracted macro. The largest move is THD at tt, -83.14 dBc on the blocks and -83.29 dBc on the macro, and at ss_cold, which its row does not judge, it reads -77.36 dBc against -77.1 dBc. The least attenuation reads 30.20 dB (ff_hot, 19 kHz and 9.5 kHz).

Between the schematics and the extracted blocks, four rows move by more than a tenth of their margin. Each cause below was found by swap runs on this machine on
2026-12-25: the bench at tt with one block back on its schematic and the other three extracted, each from a copy
of signoff/sc_lowpass.toml with that block's layout keys taken out (the copies are not kept).

thd
   -86.6 dBc on the schematics, -83.1 dBc extracted, still 28.1 dB inside its limit. filter_1k at tt gave
   -87.3 dBc with clkgen on its schematic and -81.6 dBc with the OTAs on theirs, so the move comes from the
   extracted clkgen. Its phases start 23 ns later (274.4 against 251.4 ns after the clk edge at tt) and its
   edges are slower, which changes the signal-dependent charge that the switches inject. The 1 kHz gain moves
   with it, from +0.0042 dB with clkgen on its schematic to +0.0078 dB. With clkgen on its schematic the bench
   converter read -96.2 dBc, 9 dB better than vout, because its own injection then cancelled part of the
   macro's second harmonic (design review, V3). thd_half_rate moves from -85.7 to -83.2 dBc; no swap run was
   made at the half rate.

atten and atten_half_rate
   The least attenuation moves by 0.14 dB (30.35 to 30.21 dB, ff_hot at 19 kHz and at 9.5 kHz), 0.06 of its
   margin. The large shift is the depth of the notch at 14 kHz (7 kHz at the half rate), which falls by 1.0 to 2.4
   dB. At the notch the output is the residue of a near-cancellation, about 0.2 % of the input, so a small move
   of the zero changes it by decibels. In swap runs made before the output was read at vout, filter_stop at tt
   and 14 kHz gave 56.42 dB on the schematics and 53.95 dB extracted, 55.73 dB with sc_core on its schematic,
   54.84 dB with clkgen on its schematic, 53.88 dB with the OTAs on theirs and 53.95 dB with bias_ref on its
   own: the extracted capacitance matrix of sc_core, which moves the zero (core_atten of signoff/sc_core.toml,
   -0.13 to -0.22 dB), and the later phases of clkgen. The attenuation read at vout differs from the converter's
   reading by under 0.005 dB. The half rate was not swapped.

pm_int2
   The least moves from 76.5 to 74.6 deg (ff_hot, phase 1) and the greatest from 94.9 to 90.9 deg (ss_cold,
   phase 2). In swap runs made before the held phase 2 had its DC path for C7's plate, which moved the tt
   figures by under 0.05 deg, ota_loop at tt in phase 2 gave 93.4 deg on the schematics and 89.0 deg extracted,
   91.9 deg with sc_core on its schematic, 90.5 deg with the OTAs on theirs, and 89.0 deg with clkgen or
   bias_ref on its schematic. The extracted plate and wire capacitance of sc_core at OTA2's output and the OTA's
   own 292.5 fF of wiring load the second stage and lower the non-dominant pole.

Extracted macro
---------------

The drawn macro is also simulated as one extracted cell, with every wire between blocks and every coupling
between them, by ``signoff run signoff/sc_lowpass_macro.toml`` at commit 29582a2 on 2026-12-25 (SIGNOFF PASS),
and again at commit 6feb826, with the macro moved to its outline's corner and its abstract judged by the lef
check, with the same figures (SIGNOFF PASS).
Its netlist is Magic's flat extraction with parallel fingers folded (953 instances extracted, 613 after
folding), and the benches' estimated wire loads are off (wireloads = 0). Both rows run at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - 1 kHz gain minus the counts' response (macro_gain_1k), 250 mV peak
     - -0.3 to 0.3 dB
     - +0.0082 dB, THD at vout -83.3 dBc, 119.3 s of CPU
   * - least attenuation of the charge equations over the macro's matrix minus the counts' (macro_coupling)
     - -0.22 to -0.12 dB, the array's own -0.169 dB within 0.05 dB
     - -0.187 dB

A vin run laid at minimum space beside OTA1's vg1 column (4.7 fF from vin to vg1), planted by
tests/faults/vin_beside_vg1.patch, moves macro_coupling to -0.088 dB and fails it, while the 1 kHz gain of the
slipped macro reads +0.0083 dB.

Power-down
----------

With en low the reference is off, the clock generator holds phase 2, both bias pins are pulled to vdd, and the
trim steering switches are turned off. The supply current with en low and the clock running, from ``make
power-down`` (bench power_down, the mean over the last 16 periods of a 1 ms run, at the reset code, sc_core
extracted, the other blocks as schematics), on 2026-12-24:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
   * - supply current with en low (nA)
     - 5.4
     - 0.71
     - 147.9

At ff_hot the current is above 100 nA. About 72 nA of it is the off leakage of clkgen's short output drivers
(7.5 nA in each 2 um PMOS of p1 and p2b), and about 62 nA is in bias_ref, where the output and dump cascodes
(xmc1, xmc2, xmk1 and xmk2, 5 um by 2 um with their gates at 0 V) leak 9.5 to 13.8 nA each and the enable
inverter's PMOS carries the gate current of the devices that hold the reference off. The power-down current is
given here and judged by no limit of the specification.

Reference and trim
------------------

The reference is a beta multiplier in weak inversion with an rppd resistor, 0.5 uA a branch. Two trim mirrors
scale its current to I_REF for the two OTAs, each with 27 base units and groups of 1, 2, 4 and 8 units that the
code steers either to the output or to a dump cascode on vdd, so every unit always conducts and

.. math::

   I_\mathrm{REF}(\mathrm{code}) = \frac{27 + \mathrm{code}}{35} I_\mathrm{REF}(8)

Before trim, at the reset code 1000, I_REF follows the absolute value of rppd and the slope factor. After trim
it is held within the specification's 5 % of 1 uA. The figures below are from ``make spread`` at 27 C and 1.2 V, which runs bias_trim
(bias_ref's schematic) and the trim bench (the whole macro with sc_core extracted) at each process corner over
the same 8 fixed-seed mismatch samples, and the trim bench without mismatch. The nominal untrimmed figures are
from ``signoff sim signoff/sc_lowpass.toml bias_trim --corner tt,ss_cold,ff_hot --at temp=27 --at vdd=1.2``.

.. list-table:: I_REF at 27 C and 1.2 V (uA)
   :header-rows: 1

   * - Process
     - Code 1000, nominal
     - Code 1000, 8 samples
     - After trim, nominal
     - After trim, 8 samples
   * - tt
     - 0.995
     - 0.960 to 1.027 (sigma 0.021)
     - 0.997 (code 8)
     - 0.981 to 1.000 (codes 7 to 9)
   * - ss
     - 0.886
     - 0.854 to 0.915 (sigma 0.019)
     - 0.986 (code 12)
     - 0.978 to 1.014 (codes 11 to 14)
   * - ff
     - 1.113
     - 1.074 to 1.147 (sigma 0.023)
     - 0.990 (code 4)
     - 0.982 to 1.026 (codes 4 and 5)

The untrimmed spread is -14.6 to +14.7 % over the corners and samples, and the trimmed spread is -2.2 to
+2.6 %. The macro's rise in supply current over that of I_REF from code 0 to code 15 spans 6.15 to 6.28 over the
samples, against the 6.21 that the trim program assumes.

Trim procedure
~~~~~~~~~~~~~~

The macro is trimmed once at 27 C and 1.2 V with the filter enabled and clocked at 40 kHz with half low, and
vin at agnd. The trimmed code holds at either rate, because half divides each OTA's current by a fixed device
ratio. The readings must be taken with half low, because with half high the supply rises by about half as much per
step and the program's ratio of 6.21 does not hold. The tester
reads the macro's supply current, averaged over whole clock periods, at codes 0 and 15. The program takes
6.21 uA of supply current per uA of I_REF, solves for the trim step from the difference of the two readings,
predicts the code that gives 1 uA, then reads the predicted code and its two neighbours and keeps the one whose
supply current is nearest the predicted target. The readings go in a CSV file with the columns ``code`` and
``idd_ua``, one row a code::

    python3 -m sclp.trim readings.csv

The program prints the chosen code, which the chip's host must write into sc_ctrl's trim register after every
reset (see Control logic). It fails
with a message and prints no code when the readings cannot come from the macro:

.. list-table::
   :header-rows: 1

   * - Reading
     - Refused because
   * - a missing, unreadable or non-finite value (inf, nan)
     - it is garbled
   * - 9.9E+37
     - it is an instrument's overload value
   * - a second row for one code
     - the program cannot tell which to trust
   * - a rise from code 0 to code 15 outside 1.30 to 5.20 uA
     - the macro gives 2.3 (ss) to 2.9 uA (ff), so the unit or the range is wrong
   * - a prediction outside codes 0 to 15
     - the reference cannot be trimmed to 1 uA

Real-number model
-----------------

model/sc_lowpass_model.sv is a real-number SystemVerilog model of the macro for chip-level simulation in Icarus
(``iverilog -g2012``). It follows the charge of each virtual-ground island from phase to phase, with each OTA's
DC gain as a function of its output voltage, its settling in each phase from its unity-gain frequency and that
phase's feedback factor, its slew rate, and each capacitor's ratio error and the islands' parasitic
capacitance. Within a phase each OTA drives its virtual ground towards minus the integral of 1/A from agnd to its
output, the input that holds that output, with A the OTA's small-signal gain at each output voltage. Its ports
are clk, en, half and trim[3:0] as logic and vin and vout as real. With half high it takes each OTA's half-rate
unity-gain frequencies and slew rates, which have parameters of their own. The parameter file is read
from ``+params=FILE``, and a missing file, a missing, unknown or repeated name, or a value that is not a finite
number stops the simulation. model/nominal.params holds ideal capacitors and nominal OTA figures. The model bench
writes a file at each corner from runs of the macro with every block extracted.

The model's 1 kHz gain minus the transistors' is -0.0132 dB at tt, -0.0108 dB at ss_cold and -0.0148 dB at ff_hot
(model_gain, the same run as the table above). The model bench measures the half-rate figures on the same
netlist with half high; each crossover and slew rate comes out at 0.50 to 0.53 of its full-rate value. At tt its response from 100 Hz to 19 kHz (``make model-response``,
single tones of 100 mV peak) compares with the transistors' figures of that run as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Model minus transistors
   * - 1 kHz gain, 250 mV peak (dB)
     - -0.856
     - -0.843
     - -0.013
   * - attenuation at 12 kHz (dB)
     - 30.28
     - 30.63
     - -0.35
   * - attenuation at 14 kHz (dB)
     - 53.50
     - 53.96
     - -0.46
   * - attenuation at 16 kHz (dB)
     - 34.59
     - 34.20
     - +0.39
   * - attenuation at 19 kHz (dB)
     - 30.44
     - 30.24
     - +0.20

At the half rate, with the same parameters and the half_rate_gain and half_rate_stop runs at tt of the same
run (``make model-response``, doc/model_response_half.txt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Model minus transistors
   * - 500 Hz gain, 250 mV peak (dB)
     - -0.856
     - -0.843
     - -0.013
   * - attenuation at 6 kHz (dB)
     - 30.30
     - 30.59
     - -0.30
   * - attenuation at 7 kHz (dB)
     - 53.79
     - 53.29
     - +0.50
   * - attenuation at 8 kHz (dB)
     - 34.58
     - 34.21
     - +0.36
   * - attenuation at 9.5 kHz (dB)
     - 30.44
     - 30.23
     - +0.20

The model has no charge injection of the switches, no couplings of the array beyond C1 to C7 and no converter
load, so its stopband figures are an estimate, and the depth of the notch differs most.

.. figure:: model_response.png
   :width: 80 %

   Response of the model with the tt parameters of the model bench at a 40 kHz clock, against the counts' ideal
   response and the transistors' points at tt (make model-response).

.. figure:: model_response_half.png
   :width: 80 %

   The same at a 20 kHz clock with half high, against half_rate_gain and half_rate_stop at tt.

THD at 1 kHz against the input amplitude, model with the tt parameters of the same run (``make model-thd``):

.. list-table::
   :header-rows: 1

   * - Amplitude (mV peak)
     - 50
     - 100
     - 150
     - 200
     - 250
     - 300
     - 350
     - 400
   * - THD (dBc)
     - -123.4
     - -122.0
     - -120.0
     - -117.4
     - -112.0
     - -100.9
     - -88.4
     - -76.3

``make model-thd-compare`` sets the model against transistor filter_1k runs at tt at three amplitudes
(``signoff sim signoff/sc_lowpass.toml filter_1k --corner tt --samples 0 --at amplitude=0.15,0.25,0.35``, sc_core
extracted, the other blocks as schematics, on 2026-12-24), doc/model_thd_compare.csv:

.. list-table::
   :header-rows: 1

   * - Amplitude (mV peak)
     - Model (dBc)
     - Transistors (dBc)
     - Model minus transistors (dB)
   * - 150
     - -120.0
     - -101.2
     - -18.8
   * - 250
     - -112.0
     - -99.3
     - -12.8
   * - 350
     - -88.4
     - -86.8
     - -1.6

Above -90 dBc the two agree within 1.6 dB. There the outputs swing below 0.25 V, where the OTAs' DC gain falls
(87 dB at 0.25 V and 53 dB at 0.1 V in the tt parameters), and the model's distortion follows the gain table.
Below -90 dBc the transistors keep a floor near -100 dBc that the model lacks. The model carries none of the
switches' signal-dependent charge and conductance, a likely source of that floor, which was not traced further.
On the extracted blocks, read at vout, the transistors give -83.1 dBc at 250 mV, above that floor and 28.9 dB
above the model, because of the extracted clkgen's later phases (Netlist views); the comparison was not run again
on them, and its transistor runs were read through the bench converter. An earlier model held each output where the virtual
ground equals -u/A(u), which applies the gain at the end of a swing to the whole swing, and gave -67.5 dBc at
350 mV (design notes, Distortion above 300 mV).

.. figure:: model_thd.png
   :width: 80 %

   THD of the model at 1 kHz against amplitude, with the transistors' point at 250 mV (make model-thd).

.. figure:: model_thd_compare.png
   :width: 60 %

   THD of the model and of the transistors at 150, 250 and 350 mV peak, tt (make model-thd-compare).

Area
----

Each block is drawn by its own script in layout/ from the kit's PCells, and each area below is CELL.area_um2 of
``signoff run signoff/CELL.toml`` on 2026-12-25, measured on the drawn layout, in which the kit's DRC is clean and LVS matches.

========  ==========  =========================================================================
Block     Area (um2)  Layout
========  ==========  =========================================================================
sc_core   51,488      17 by 19 unit array in a ring of dummies, transmission gates below it
bias_ref  69,957      core pair (18 and 72 fingers) in common centroid, 84 trim units in one
                      common-centroid array, six rppd segments with dummies
ota       8,046       input pair in common centroid in its own well, interdigitated bias row,
                      Miller capacitor and nulling resistor beside the second stage
clkgen    6,633       one NMOS and one PMOS row, delay capacitors below the vss rail
========  ==========  =========================================================================

The four blocks cover 144,171 um2 with the OTA counted twice. sc_ctrl, placed and routed by ctrl_flow in the
same run as the macro's rows, has 2,513 um2 of standard cells (1,963 um2 after synthesis) on a die of 13,432
um2.

The macro is drawn from the four blocks by layout/sc_lowpass.py, which places them, the 2 pF agnd decoupling
capacitor (the kit's cmim, 36.46 um square) and every net between blocks as straight runs with their vias. Its
outline is 475.70 by 431.76 um, 205,388 um2 (sc_lowpass.area_um2 of ``signoff run
signoff/sc_lowpass_macro.toml`` on 2026-12-25), with the kit's DRC clean and LVS matched against
circuit/sc_lowpass.spice and the four blocks' netlists.

===================  =====================================================================================
Part                 Placement
===================  =====================================================================================
sc_core              top left, its channel and gate row facing down
ota (xota1, xota2)   turned so that their pins face the channel, below the buses where vg1 and vg2 leave it;
                     each virtual-ground run is a Metal4 column of 17 to 20 um with the OTA's agnd column 1 um
                     beside it
clkgen               transposed below the gate row, its eight phase outputs rising straight to the gate-row
                     buses
decoupling           beside xota2, its top plate joined to the agnd bus by a 1 um Metal4 run
bias_ref             transposed to the right, away from clkgen; ib1 and ib2 leave along its bottom and rise beside
                     a vss column to Metal3 tracks between vss tracks
ring                 vss inside vdd, 4 um wide and 3 um apart, vertical sides on TopMetal1 and horizontal sides on
                     TopMetal2 joined by TopVia2 at the corners
supply straps        vdd and vss in Metal5 across the band between the channel and the OTAs, from ring side to
                     ring side; every block's rails reach either a strap or the ring
===================  =====================================================================================

The pins are listed under Integration.

.. figure:: sc_lowpass_layout.png
   :width: 80 %

   The macro as drawn by layout/sc_lowpass.py, each block named, with the ring around it.

.. figure:: sc_core_layout.png
   :width: 60 %

   sc_core as drawn by layout/sc_core.py: the 17 by 19 unit array inside its ring of dummies, with the row of
   transmission gates and the channel buses below it.

.. figure:: ota_layout.png
   :width: 80 %

   ota as drawn by layout/ota.py.

.. figure:: bias_ref_layout.png
   :width: 80 %

   bias_ref as drawn by layout/bias_ref.py: the core pair above, the trim array below it, and the plain
   devices and resistors along the bottom.

.. figure:: clkgen_layout.png
   :width: 80 %

   clkgen as drawn by layout/clkgen.py, with its outputs at the right edge and the four delay capacitors below
   the vss rail.


Integration
-----------

A chip takes the macro as a hard block beside its own sc_ctrl. Its views are listed below. Every build/ file is
written by the make target named beside it and is not committed.

===========================  ==================================  ===============================================
View                         File                                Made by
===========================  ==================================  ===============================================
layout                       build/layout/sc_lowpass.gds         ``make layout`` (layout/sc_lowpass.py)
LEF abstract                 build/abstract/sc_lowpass.lef       ``make abstract`` (Magic's ``lef write -hide``)
Verilog blackbox             views/sc_lowpass.v                  committed source
xschem symbol                views/sc_lowpass.sym                committed source
SPICE netlist                circuit/sc_lowpass.spice and the    committed source
                             four blocks' netlists in circuit/
extracted netlist            build/extracted/                    ``make extract`` (Magic, then parallel fingers
                             sc_lowpass_folded.spice             folded by sclp/fold.py)
===========================  ==================================  ===============================================

The outline's lower left corner is the origin of the GDS and of the LEF, and the macro is 475.70 by 431.76 um.
The analog pins are on the left edge and the logic pins on the bottom edge:

=========  ======  ======  ==================================
Pin        Edge    Layer   Position from the lower left (um)
=========  ======  ======  ==================================
vout       left    Metal3  y = 193.65
vin        left    Metal3  y = 190.05
agnd       left    Metal3  y = 188.85
clk        bottom  Metal3  x = 55.15
en         bottom  Metal3  x = 55.75
p2         bottom  Metal4  x = 74.30
p2b        bottom  Metal4  x = 76.30
half       bottom  Metal4  x = 82.30
trim0      bottom  Metal3  x = 280.40
trim1      bottom  Metal3  x = 281.10
trim2      bottom  Metal3  x = 281.80
trim3      bottom  Metal3  x = 282.50
vdd        ring    TM1     outer ring, centre line 3.0 um inside the edges
                   TM2
vss        ring    TM1     inner ring, centre line 10.0 um inside the edges
                   TM2
=========  ======  ======  ==================================

The Metal3 pins are 0.4 um wide on the left edge and 0.3 um wide on the bottom edge, and the Metal4 pins 0.26 um
wide. The positions are those of the labels in the GDS that ``make layout`` writes.

vin, agnd and vout are declared USE ANALOG in the abstract, and vdd and vss USE POWER and USE GROUND. The
ring's vertical sides are on TopMetal1 and its horizontal sides on TopMetal2.

Abstract
~~~~~~~~

The abstract is written by Magic from the macro's GDS with the kit's magicrc, after ``port makeall``. The outer
12 um of the outline, which holds the vdd and vss ring, is written as drawn. The vdd pin is the whole outer ring
and the vss pin the whole inner ring, each with its TopMetal1 sides and TopMetal2 sides, together with the via
stacks that tie the blocks' rails down to them. Everything further in is covered by one obstruction on each of
Metal1 to Metal5, TopMetal1 and TopMetal2, from 15 um inside the outline. The signal pins reach 13 um into the
outline from its edge. signoff's lef check in signoff/sc_lowpass_macro.toml finds the LEF true of the layout
(size, 14 pins on their own nets' metal, every piece of metal under a pin or an obstruction).

The interior is obstructed on TopMetal1 and TopMetal2 although the macro draws little there, so that the chip's
power straps and its router keep off the capacitor array, the OTAs and the bias reference. Chip fill must also be
kept out of the outline. The GDS carries no nofill shapes, because Magic reads them as obstruction and drops
most of the extracted wiring capacitance of the macro.

Power connection
~~~~~~~~~~~~~~~~

The kit's stock power script (pdn.tcl of the OpenROAD-flow-scripts platform) runs TopMetal1 straps vertically
and TopMetal2 straps horizontally, 2.2 um wide on a 75.6 um pitch, and connects pins named VDD and VSS. The
chip's power script adds the macro's lower-case supplies to the global connection before it sources the stock
script, and a macro grid after it (instance name u_filter here):

.. code-block:: tcl

   add_global_connection -net {VDD} -inst_pattern {u_filter} -pin_pattern {^vdd$} -power
   add_global_connection -net {VSS} -inst_pattern {u_filter} -pin_pattern {^vss$} -ground

   source $::env(PLATFORM_DIR)/pdn.tcl

   define_pdn_grid -macro -instances {u_filter} -name {sc_lowpass} -voltage_domains {CORE}
   add_pdn_connect -grid {sc_lowpass} -layers {TopMetal1 TopMetal2}

Each chip strap stops at the obstruction. On its way in it crosses the ring, and the macro grid places a
TopVia2 wherever a strap meets a ring side of its own net. A TopMetal2 strap meets the vertical TopMetal1
sides, and a TopMetal1 strap the horizontal TopMetal2 sides. Without the macro grid the straps still stop at the
macro but no via is placed, and check_power_grid reports the macro unconnected on both supplies.

Test chip
~~~~~~~~~

The macro and sc_ctrl are built into a small test chip by ``make chip`` (``python3 -m sclp.chip_flow``, run
through ``signoff sim``) with OpenROAD-flow-scripts and the kit's ihp-sg13g2 platform. The top level
flow/sc_chip/sc_chip.sv connects sc_ctrl's filter_clk, en, half and trim[3:0] to the macro's clk, en, half and
trim0 to trim3, and brings vin, agnd, vout, p2 and p2b out to chip pins. The flow synthesises sc_ctrl with the
blackbox, places the macro's abstract at (40.42, 113.62) um in a 560 by 580 um die, builds the stock grid with
the macro grid above, places sc_ctrl's cells in the strip below the macro's logic pins, and routes every net.
flow/sc_chip/grid.tcl then runs check_power_grid on VDD and VSS of the routed database and lists the macro's
supply pins with their nets.

==================================================  =========  ========================================
Figure                                              Limit      Result
==================================================  =========  ========================================
instances off VDD or VSS (chip_power)               at most 0  0 (VDD 0, VSS 0)
routing violations, DRC and antenna (chip_route)    at most 0  0
==================================================  =========  ========================================

The figures come from ``make chip`` at commit 6feb826 on this machine on 2026-12-25, in which the flow took 54 s.
Both rows are judged by ``signoff run signoff/sc_lowpass.toml``. tests/faults/macro_grid_dropped.patch takes the
macro grid out of the power script. On a copy with the patch applied, ``python3 -m sclp.chip_flow`` on
2026-12-25 found u_filter/vdd unconnected on VDD and u_filter/vss on VSS, so the planted case fails chip_power. Its
routed chip has no supply via within the macro's outline, where the chip of ``make chip`` has 59.

.. figure:: sc_chip_routed.png
   :width: 80 %

   The routed test chip from ``make chip-picture``: the core ring and the stock straps, which end at the macro's
   ring, and sc_ctrl's cells and wires in the strip below the macro.

Schematic and netlist
~~~~~~~~~~~~~~~~~~~~~

views/sc_lowpass.sym is a primitive symbol whose pins follow the .subckt line of circuit/sc_lowpass.spice, so
xschem writes one instance line (``x1 vdd vss agnd clk en half trim0 trim1 trim2 trim3 vin vout p2 p2b
sc_lowpass``) and no subcircuit of its own. A top-level schematic includes the macro's netlist beside it, as
the README shows. views/sc_lowpass.v declares the same ports with their directions, vdd and vss only under
``USE_POWER_PINS``. Both are checked in CI (tests/test_integration_views.py). The blackbox is read by Yosys
alone and under the test chip's top level with rtl/sc_ctrl.sv, and the symbol is read as text and netlisted
by xschem.
