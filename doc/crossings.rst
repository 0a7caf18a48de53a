Crossings
=========

The corners of the signoff configuration tie the slow process to low supply and -20 C and the fast process to
high supply and 85 C, with the passives following the process. The specification's ranges also allow the
crossings below. Each block's shortest bench was run once at each of them by ``make crossings``, which uses
bench/crossings.toml, a configuration that adds these corners to the project's own and is never run by CI.
All figures come from the schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold (slow and cold)
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs (slow transistors, fast passives)
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_wcs (fast transistors, slow passives)
     - ff
     - 1.32 V
     - 85 C
     - wcs

Slow and cold at 1.08 V is the configuration's own ss_cold corner, so its figures are the ones that CI
also makes. It is repeated here to complete the table.

Benches and rows
----------------

The OTAs are judged by ota_loop (pm_int1 and pm_int2 in both phases) and the reference by bias_startup
(startup, supply and enable ramps of 1 us and 1 ms). sc_core has no bench of its own. Its gates are judged
through ota_loop, whose loops close through the gates held on in each phase, and through a filter_stop run at
12 and 19 kHz at each new crossing, which is the shortest bench that switches them.

The clock generator is judged by bench/clkgen_timing.sp against four rows of bench/crossings.toml, which hold
the non-overlap budgets of the design and the breakpoint windows of the filter benches.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - clk_nonoverlap
     - least gap from the fall of one phase pair to the rise of the other
     - at least 100 ns
   * - clk_gap
     - longest gap from the first fall of one phase pair to the last rise of the other
     - at most 500 ns
   * - clk_chain
     - latest phase edge after the middle of a clk edge
     - at most 600 ns
   * - clk_hold
     - en low holds phase 2 through a clk pulse (1 when it does)
     - at least 1

Results
-------

Worst value of each row at each corner. Every row is met at every crossing, so no block was changed and no
crossing became a row of the signoff configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - pm_int1
     - at least 55 deg
     - 86.8
     - 83.2
     - 84.7
     - 85.5
   * - pm_int2
     - at least 55 deg
     - 81.2
     - 77.3
     - 79.2
     - 79.1
   * - startup
     - at least 0.5 uA
     - 0.721
     - 1.307
     - 0.890
     - 1.054
   * - clk_nonoverlap
     - at least 100 ns
     - 267.1
     - 197.2
     - 224.3
     - 187.2
   * - clk_gap
     - at most 500 ns
     - 346.3
     - 254.7
     - 291.9
     - 240.7
   * - clk_chain
     - at most 600 ns
     - 356.3
     - 260.5
     - 301.0
     - 245.5
   * - clk_hold
     - at least 1
     - 1
     - 1
     - 1
     - 1
   * - atten (filter_stop, 12 and 19 kHz)
     - at least 28 dB
     - 30.41 (12 to 19 kHz)
     - 30.33
     - 30.37
     - 30.39

The filter_stop runs at the crossings were made with ``signoff sim bench/crossings.toml filter_stop --corner
ff_hot_low,ss_bcs,ff_wcs --at fin=12000,19000``, outside the make target. Each took 118 to 130 s of CPU.
