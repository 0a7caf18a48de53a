Design notes
============

Failures met while designing, with their cause and fix. Figures are from schematic runs at the corner named.

OTA
---

DC gain of the plain two-stage OTA
   It reached 67.3 dB at ff_hot and 69.8 dB at tt (out at 0.45 V), against 70 dB. The sg13_lv NMOS has an Early
   voltage of only 2 to 3 V at these drain voltages, even at L = 8 to 16 um. An NMOS cascode on the second stage,
   biased by a 0.25 uA branch, added about 15 dB.

DC gain at ff_hot with out at 0.2 V
   69.2 dB, because the first-stage output sat only 0.16 V above ground at 85 C and starved the mirror. A
   narrower, shorter second-stage NMOS lifts that node, and the mirror uses L = 12 um. The figure is now 71.0 dB.

Phase margin below 60 degrees
   With the first long second-stage device the margin fell to 56 degrees at ff_hot. A shorter device and a
   nulling resistor raised from 40 to 83 kOhm bring tt to about 71 degrees on the stand-alone loads.

Bias reference
--------------

Trim mirror gain without cascodes
   Code 8 came out 20 to 32 % above the design ratio and moved 6 % over the supply range, because the unit
   drains sat 0.45 V above the diode's. Output cascodes with their own bias branch hold the unit drains near the
   diode's drain.

Cascode bias too low
   The first bias put the unit drains below vgn at ff_hot and cut the gain to 0.88. The bias diode now runs at a
   lower current density.

Uneven step at ff_hot
   The step from code 7 to 8 was 13 nA instead of 34 nA, because trim switches of L = 0.5 um leaked. Switches of
   L = 1 um with one finger a unit made the steps even.

Power-down current at ff_hot
   203 nA, from the 72 fingers of the core's wide NMOS leaking through the pull-up that held vgp at vdd. Switches
   now cut the PMOS sources instead, for 20 nA.

Trim steps smaller than a 35th of the code-8 current
   The trim program picked code 6 at ff (1.058 uA, against 5 % allowed) where code 4 gives 1.002 uA. Two causes
   made the steps small against the base. Trim switches that were off still leaked into their units, most at
   the fast corner, so code 0 carried part of a group. The groups are now steered to vdd when unused, which gives
   the off output switch a negative gate-source voltage. The remaining 2 to 3 % comes from the shared cascode,
   whose source falls by 17 mV from code 0 to code 15 and takes 0.9 % from the base units. The program now counts
   the base as 27.8 steps, the figure that bias_trim gives at tt, ss and ff within 0.2 steps.

Trim ratio taken from the unit counts
   With 6.5 uA of supply current per uA of I_REF, the count of the OTAs' mirror units, the trim program kept code
   5 (1.021 uA) over code 4 (0.990 uA) at ff. The schematic's supply rises by only 6.46 (tt and ss) and 6.43 (ff)
   times the rise of I_REF from code 0 to code 15, so the target sat 1.1 % high at ff. The program now takes
   6.45, and the trim bench fails when the macro's own figure strays from it by more than 1 %. What is left
   comes from the base, which is worth 27.7 steps at tt and ss and 27.9 at ff, and puts the target 0.45 % low at
   tt and ss and 0.4 % high at ff (trim at each corner, 27 C). At ss this keeps code 12 (0.986 uA) where code 13
   gives 1.011 uA.

Clock generator
---------------

Non-overlap at ff_hot
   91.8 ns with 200 fF on the delay node, because the next stage switches well below half supply and the fast
   corner's capacitors are 10 % low. 300 fF still left the fast process at 1.32 V and -20 C at 99.7 ns, so the
   delay node has 400 fF (126 ns there, 158 ns at ff_hot).

Early lead at ff_hot
   25 ns with 100 fF on the lead stage. 200 fF gives 43 ns.

Whole filter
------------

Operating point of the filter
   With clk low at the start, the C7 top plate floats and ngspice's operating point fell back to a transient
   one. In phase 1 no plate floats, so every filter bench starts with clk high and both integrators at agnd by
   .ic.

Run time of the long benches
   The first filter_1k run took 11 minutes of CPU. The 50 ns print step capped the time step and the trim
   mirror's 84 unit devices were separate instances. The run is now 1.76 ms (0.75 ms of settling and one period
   of 1 kHz), and each trim group is one instance with one finger a unit, because the kit scales mismatch with an
   instance's whole gate area. With the time step capped at 1 us a run took 2.2 minutes and the 1 kHz gain moved
   by 0.001 dB against the 50 ns run. The cap is 0.5 us since the time-step failures below.

Time step too small at agnd
   Runs at every corner stopped now and then with "timestep too small, trouble with node agnd", about 0.2 to
   0.3 us after a clk edge, where a phase closes its gates after the quiet non-overlap gap, and once in a
   clock-generator stack node. Which runs stop moves with any change of netlist or option, so a fix is only
   trusted over many runs. None of these cured it: a 2 pF decoupling capacitor on agnd, a 1 TOhm shunt on every
   node, more iterations per point, a time step capped at 0.2 us, maxord = 1, reltol = 3e-4 or 1e-4 (the last at
   2.5 times the CPU time), gmin = 1e-11, slower phase edges, or KLU. With OTA inputs on an ideal source instead
   of agnd it did not stop, which points at the input pairs' gate charge on agnd. A charge tolerance of 1 fC
   (chgtol = 1e-12) with abstol = 10 pA let every hard case but one finish, and is what the configuration uses.
   Runs that still stop are listed in signoff/pending. The shunt stays, because it gives the plates between two
   open gates a dc level (0.45 pA at agnd, far below the 10 pA allowed for the floating C7 plate).

Converter reset race
   A converter reset by the complement of p2 is cleared at the instant it stops sampling, so a read at the clk
   edge caught half a reset. The bench converter now holds its sample and is reset by its own timing 3 us into
   phase 1, and the output is read 1 us after the rising clk edge.

Charge of C7's input gate on vg2
   C7's bottom plate sits on vg2 in both phases, so the channel charge that its input gate (p1, p1b) releases
   when phase 1 ends goes onto C2. The gate takes it back when it closes on vin in the next phase 1, so the charge
   is not integrated and shows only on vout in phase 2, where the converter reads. c7_charge at tt gives -0.52 fC
   at vin = 0.2 V, -0.22 fC at 0.45 V and +0.28 fC at 0.7 V, a slope of 1.6 fF at agnd, so the output read in
   phase 2 carries -2.7e-4 times the vin sample beside the filter's response. Against the ideal response of the
   counts, this moves the 1 kHz gain by +0.003 dB and the attenuation by +0.09 dB at 12 kHz, -1.7 dB at 14 kHz
   (57.4 to 55.7 dB, next to the zero), -0.13 dB at 16 kHz and -0.09 dB at 19 kHz. Runs at tt on a scratch copy
   whose C7 gate was a charge-free conductance agree within 0.01 dB, except next to the zero (-1.4 dB at
   14 kHz). filter_1k gave +0.0025 dB against +0.0053 dB with the gate,
   and filter_stop (with the breakpoint windows of the long runs) gave 30.35, 58.03, 34.61 and 30.48 dB at 12,
   14, 16 and 19 kHz against 30.44, 56.64, 34.48 and 30.40 dB with the gate. The curvature of the charge gives a
   second harmonic near -89 dBc at 1 kHz and 250 mV peak, which partly cancels the rest: THD was -87.2 dBc
   without the gate's charge and -93.7 dBc with it. The 0.08 dB at 19 kHz lies well inside the 0.5 dB coupling
   budget, so the gate stays on the late phase.

Layout of sc_core
-----------------

Figures in this section are from the extracted layout (`signoff extract signoff/sc_core.toml sc_core`).

TopMetal2 notch at the ring corners
   The corner dummies of the bottom row were joined to the side strap of the TopMetal2 ring, 1.05 um from the
   bottom strap, which broke TM2.b (2 um). The corner dummies of the bottom and top rows now join the bottom and
   top straps.

Switched plates beside the floating top7
   The first placement gave C7 its columns with C3, so the top7 trunk ran over C3 plates and beside the top3
   trunk. The extraction gave 23.7 fF from top3 and 14.2 fF from top5 to top7. Both plates move from u2 to agnd
   while top7 floats, so that charge reaches vg2. C7 now shares its columns with C2, whose top plate u2 holds
   through phase 2, and the figures are 0.12 fF from top3, 3.8 fF from top5 (the neighbouring C5 units) and
   36.7 fF from u2.

agnd shorted to vss
   The agnd strip under the bottom row first reached the Metal5 of the dummy ring, which is on vss. It now
   ends 0.29 um short of it.

Virtual-ground islands above their load budget
   core_charge (`signoff run signoff/sc_core.toml`, three corners) gives 343 to 349 fF from the vg2 island of
   phase 1 (vg2 with bot15) to the fixed nets, and 235 to 242 fF from the vg1 island of phase 2 (vg1 with bot36),
   against 0.3 pF each in the layout budget. Most of it is the Metal5 bottom plates of 121 and 66 units and the
   Metal4 tracks that join them, with the gates' own junctions. It lowers OTA2's feedback factor in phase 1, (C2 +
   C5) over the island's whole capacitance, by about 1.8 %. No change was made, because pm_int2 and the gain and
   attenuation rows run on the extracted array and hold.

Wide-metal spacing found nothing
   The first rule script measured no neighbour beside any wide line, because KLayout's two-layer separation
   check is shielded by default and the wide part's own edges hid every neighbour. The check is unshielded
   now, and tests/test_layout_rules.py keeps a case on each side of every bound.
