sc_lowpass datasheet
====================

sc_lowpass is a hard macro for IHP SG13G2 that band-limits one sensor channel to 4 kHz ahead of a slow
converter. It is a second-order Cauer lowpass built as a two-integrator switched-capacitor biquad with a
feed-forward capacitor that places a transmission zero at 13.9 kHz. It runs from a 40 kHz clock and a 1.08 to
1.32 V supply, single-ended around a 0.45 V analog ground (agnd), over -20 to 85 C. The corner frequency is set
by capacitor ratios and the clock, so it does not follow the absolute values of the kit's resistors and
capacitors. The two OTAs are biased from a constant-gm reference that is trimmed once in production at 27 C
with the program that ships with the macro.

A small control block, sc_ctrl, synchronises the enable and the trim writes of the chip's host to the filter's
clock and tells the host when the output is valid.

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
(1.002 dB for the specified values) and 30.45 dB of least attenuation (30.14 dB). Every gain figure below is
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
     - 40 kHz, 50 % duty, phase 1 while high
   * - en
     - input
     - from sc_ctrl; low powers the reference down and holds phase 2
   * - trim0 to trim3
     - input
     - from sc_ctrl, static trim code with trim3 as the MSB, 1000 after reset
   * - vin
     - input
     - agnd plus at most 250 mV peak, up to 1 kOhm source impedance
   * - vout
     - output
     - valid through phase 2, read at the end of phase 2
   * - p2, p2b
     - output
     - phase 2 and its complement, for the converter's sampling gate

Converter timing
----------------

The converter's sampling capacitor must connect to vout only while p2 is high, and it must be reset in
phase 1. C7's top plate opens at the start of phase 2. A converter clocked from the low phase of clk alone
connects before that plate has opened and reads about 9 mV low. The macro's benches model the converter as a
2 pF capacitor behind a kit transmission gate driven by p2 and p2b, reset to agnd 3 us into phase 1, and read
1 us after the rising clk edge.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - phase edge after the clk edge that starts it
     - at most 364 ns (ss_cold), 263 ns (tt), 212 ns (ff_hot)
     - filter benches, schematic
   * - non-overlap of p1 and p2
     - at least 100 ns at every corner
     - clkgen_timing

Control logic
-------------

sc_ctrl (rtl/sc_ctrl.sv, synthesisable SystemVerilog) runs on the macro's clk and drives its en and trim pins
from a host that runs on another clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the macro's 40 kHz clock
   * - rst_n
     - input
     - reset, active low; asserted at once, released on clk through two stages
   * - en_req
     - input
     - enable request from the host's clock domain
   * - trim_we
     - input
     - trim write strobe from the host's clock domain
   * - trim_d[3:0]
     - input
     - code to write, trim_d[3] is the MSB
   * - en
     - output
     - to the macro's en; follows en_req on the third rising clk edge
   * - trim[3:0]
     - output
     - to trim3 to trim0; 1000 after reset, changed only by a write
   * - ready
     - output
     - high from 64 clk cycles (1.6 ms) after en rises until en falls

Write rule. A write starts at the rising edge of trim_we, which passes a two-stage synchroniser. trim_d is
sampled on the clk edge at which the synchronised strobe rises and loaded into the trim register on the next
edge. The host must hold trim_we and trim_d for at least three clk periods (75 us). A shorter strobe may be lost;
while trim_d is held it stores either the new code or none, never another value. The register keeps its code
while en is low, and returns to 1000 on every reset, so the host writes the trimmed code after each reset.

Ready. ready rises 64 clk cycles (1.6 ms) after en. The filter benches take their figures from 0.75 ms after a
start with both integrators at agnd, and ctrl_bench fits the model's output from the cycle on which ready rises
(within 0.1 dB of the counts' gain at 1 kHz). While en is low the reference is off, the clock generator holds
phase 2, and the model's vout sits at agnd.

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
samples, against the 6.21 that the trim program assumes, and that difference sets most of the trimmed spread.

Trim procedure
~~~~~~~~~~~~~~

The macro is trimmed once at 27 C and 1.2 V with the filter enabled and clocked and vin at agnd. The tester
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

Area
----

sc_core, the drawn capacitor array with its transmission gates, covers 51,488 um2 (``signoff run
signoff/sc_core.toml``, CELL.area_um2). sc_ctrl, placed and routed by ctrl_flow, has 1,506 um2 of standard cells
on a die of 11,204 um2. bias_ref, the two OTAs, clkgen and the agnd decoupling capacitor are not drawn. Their
devices add up to 9,200 um2 of gate, cap_cmim and rppd area in the netlists (bias_ref 3,640, each OTA 1,700,
clkgen 830, decoupling 1,330). With sc_core and sc_ctrl's die that gives 0.072 mm2 as a lower bound for the
macro, since a drawn layout of the other blocks will be larger than their devices.

.. figure:: sc_core_layout.png
   :width: 60 %

   sc_core as drawn by layout/sc_core.py: the 17 by 19 unit array inside its ring of dummies, with the row of
   transmission gates and the channel buses below it.
