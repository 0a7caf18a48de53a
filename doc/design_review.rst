Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked
cases by hand and by Python arithmetic; no circuit was simulated for the review. Each finding below was
fixed in the plan, and the last column names the bench or run that now covers it. A second reading of the plan
later added the cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C7 always connected, vin keeps moving u2 through phase 2, so an output read at the end of phase 2
       loses 12 to 15 dB of attenuation at 19 kHz.
     - breaks atten
     - C7's top plate is on vin in phase 1 and floats in phase 2. The benches read the converter's 2 pF
       capacitor after the rising clk edge.
     - filter_stop (atten) and filter_1k at every corner
   * - R2
     - With the switches held, vg1 and vg2 see only capacitors, so the AC margin and .noise describe an
       amplifier in triode.
     - breaks pm and noise silently
     - A bench-only, noiseless 50 MOhm path across C4 and C2. The decks print nothing unless u1 and u2 sit
       within 0.2 to 0.7 V.
     - ota_loop, noise
   * - R3
     - OTA2 follows the C7 ramp in phase 1 and lags by about 0.56 us, which costs up to 0.8 dB of attenuation.
     - costs margin
     - Attenuation budget of 0.8 dB for the OTA and 0.5 dB for coupling. OTA unity-gain frequency of at least
       0.35 MHz at every corner.
     - filter_stop at every corner
   * - R4
     - Both beta-multiplier branches carry the core current, so the supply budget was 1 uA short.
     - loses the stretch
     - Core at 0.5 uA a branch, trim mirror scales it to I_REF.
     - trim (supply, supply_stretch)
   * - R5
     - Faults and trim runs were left out of the CPU count.
     - costs CI time
     - The fault aims at ota_loop, a short AC bench. Long runs were shortened to 1.76 ms.
     - CI wall time, bench CPU times in the README
   * - R6
     - Units of 0.15 or 0.25 pF leave 28.2 dB or move the 1 kHz gain by 0.35 dB.
     - breaks atten
     - Unit of 0.1 pF with counts that maximize the least attenuation.
     - tests/test_capacitors.py
   * - R7
     - Rounding and the trim mirror's carry error reach 6.4 % with small unit devices.
     - breaks ref_trim
     - Units of 18 um2, and the trim program reads the predicted code and its neighbours.
     - trim at every corner, tests/test_trim.py
   * - R8
     - The stretch attenuation of 30 dB needs losses under 0.45 dB.
     - stretch only
     - Counts maximize the ideal attenuation (30.45 dB).
     - atten_stretch, printed
   * - R9
     - VTN plus abs(VTP) is 1.08 V at L = 0.13 um in the slow corner, so mid-swing gates barely conduct.
     - can break atten at ss_cold
     - Gates at L = 0.5 um, at worst 15 kOhm over 0.2 to 0.7 V at ss -20 C 1.08 V, and the C7 gate scaled by
       C7/C6 so both input samples have one time constant.
     - filter_stop at ss_cold
   * - R10
     - A start-up that needs the supply ramp passes a bench that only ramps vdd.
     - breaks startup
     - bias_startup ramps either vdd or en, fast and slow.
     - bias_startup at every corner
   * - S1
     - A converter clocked from clk alone connects its reset capacitor before C7's top plate has opened and
       leaves vout about 9 mV low.
     - breaks gain and THD in the chip
     - p2 and p2b are pins of the macro. The benches' converter samples only while p2 is high and is reset by
       its own timing in mid phase 1.
     - filter_1k, filter_stop
   * - S2
     - With the filter held in one phase, OTA1's flicker noise never reaches vout, although the clocked filter
       carries it with a gain of (C6 + C3)/C3.
     - can hide a miss of noise
     - The noise estimate carries each OTA's input density through the sampled transfer of the charge
       equations, with the white part folded by the clock.
     - noise, tests/test_noise.py
   * - S3
     - Trim writes from a host on another clock have no synchroniser and can be lost.
     - breaks trim in the chip
     - The control logic must synchronise trim_we and capture trim_d on its synchronised edge, with both held
       for three clk periods. The logic is not built yet.
     - listed in signoff/pending
   * - L1
     - Top plates joined in TopMetal1 need a 4.37 um gap for one wire between units, the seven top nets cannot
       cross in one layer, and no shield can sit between TopMetal1 and a Metal5 plate.
     - blocks the layout
     - Two TopMetal2 trunks over each unit column, with a TopVia2 onto each unit's TopMetal1. The trunks drop
       to Metal4 in a wider gap under the bottom row and reach the gates through Metal3 buses, where agnd runs
       between the virtual grounds and the driven plates. A Metal5 strip on agnd lies between the bottom row and
       the drops. C7 shares its columns with C2, so its trunk passes only u2 plates.
     - DRC and LVS of signoff/sc_core.toml; tests/test_layout.py; core_atten in signoff/sc_core.toml, whose
       bench also prints the couplings of the layout budgets from the extracted matrix.
   * - L2
     - Via4 on a unit's 0.6 um Metal5 rim breaks MIM.i (0.81 um from a MIM), and the KLayout deck that
       signoff runs does not check it.
     - fails the foundry's full check
     - Via4 on a Metal5 tab that reaches 1.10 um past the MIM, so it keeps 0.86 um from every MIM.
     - make rules (layout/rules.py, nearest Via4 0.860 um from a MIM on the drawn array);
       tests/test_layout_rules.py with a Via4 at 0.81 and 0.805 um and one on a MIM
   * - L3
     - Couplings that are never switched were lumped into C1 to C7. 10 fF from vin to vg2 lumped into C7
       predicts -0.41 dB, while the two-phase answer is +0.05 dB, and gates held in one phase never see the
       floating top7.
     - misjudges the array
     - The core's row (core_atten) measures the capacitance matrix of the twelve signal nets of the extracted
       sc_core by AC with the gates held in each phase, and solves the two-phase charge equations over it with
       ideal OTAs, output read at the end of phase 2. C7's units share their columns with C2 and never touch C6
       or C1.
     - core_atten at tt, ss_cold and ff_hot in signoff/sc_core.toml; tests/test_charge.py, which checks the
       solver against the closed-form response of the counts, a coupling in parallel with each capacitor, and
       the two-phase answers above
