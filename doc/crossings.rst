Corner crossings
================

The sign-off corners pair slow transistors with low supply and cold, and fast ones with high supply and hot. The
crossings take each block's shortest bench once at the other combinations that the specification's ranges allow,
and at the passives crossed against the transistors. `make crossings` runs them from crossings/crossings.toml,
which lives outside signoff/ so that CI does not run it. It holds the same rows and limits as the sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors and capacitors
     - Supply
     - Temperature
   * - ss_hot_low
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - ss_cold_high
     - ss
     - wcs
     - 1.32 V
     - -20 C
   * - ff_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - ff_cold_high
     - ff
     - bcs
     - 1.32 V
     - -20 C
   * - ss_fast_passives
     - ss
     - bcs
     - 1.2 V
     - 27 C
   * - ff_slow_passives
     - ff
     - wcs
     - 1.2 V
     - 27 C

Run
---

All figures below come from one run of `make crossings` (`signoff run -j 3 --only spec crossings/crossings.toml`)
on 2026-12-23, 13:20 to 14:55 UTC, 5,447 s for its spec check on a machine shared with other runs. Integrator 1 was
simulated from its extracted layout (capacitance only), every other block from its schematic. The circuits were
those of this revision. The layout script was the one before its last change, which moved shared code out for the
drawn testbench cells. The run ended SIGNOFF FAIL on one row, settle_int1, at three crossings.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot_low
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - ss_fast_passives
     - ff_slow_passives
   * - settle_int1, % (at most 0.05)
     - **0.086**
     - **0.097**
     - 0.016
     - 0.024
     - **0.083**
     - 0.024
   * - pm_int1, deg (at least 55)
     - 73.9
     - 74.4
     - 68.5
     - 68.9
     - 68.6
     - 75.0
   * - pm_int2, deg (at least 55)
     - 65.4
     - 63.4
     - 62.2
     - 58.4
     - 60.7
     - 62.8
   * - cm_pm_int1, deg (at least 45)
     - 55.2
     - 56.1
     - 54.0
     - 50.8
     - 50.5
     - 57.6
   * - cm_pm_int2, deg (at least 45)
     - 70.4
     - 69.8
     - 64.5
     - 63.1
     - 63.1
     - 72.0
   * - startup, us (at most 10)
     - 0.92
     - 0.92
     - 1.02
     - 0.92
     - 0.92
     - 0.92
   * - dc_code at vin = 0.5, 64 cycles, % (at most 1)
     - 0.52
     - 0.52
     - 0.00
     - 0.52
     - 0.52
     - 0.00
   * - clock_gap_min, ns (at least 1)
     - 2.23
     - 1.69
     - 1.51
     - 1.24
     - 1.69
     - 1.59
   * - clock_gap_max, ns (at most 3)
     - 2.52
     - 1.87
     - 1.69
     - 1.36
     - 1.92
     - 1.73
   * - clock_delay, ns (0.5 to 1)
     - 0.78 to 0.84
     - 0.82 to 0.86
     - 0.61 to 0.66
     - 0.64 to 0.68
     - 0.58 to 0.62
     - 0.86 to 0.91
   * - dwa_margin, ns (at least 0.4)
     - 1.39
     - 0.85
     - 0.88
     - 0.59
     - 1.07
     - 0.71

The settle bench also prints the peak gate-source and gate-drain voltage of one boosted input switch of
integrator 1 (unit 0 of the N side) over its run. Against 1.1 times the supply (1.19 V at 1.08 V, 1.45 V at 1.32 V):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply
     - Peak Vgs
     - Peak Vgd
   * - ss_cold_high
     - 1.32 V
     - 1.013 V
     - 0.998 V
   * - ff_cold_high
     - 1.32 V
     - 0.998 V
     - 1.009 V
   * - ss_hot_low
     - 1.08 V
     - 1.007 V
     - 1.011 V
   * - ff_hot_low
     - 1.08 V
     - 0.992 V
     - 1.034 V

No other boosted switch is printed: the other input switches, the x1 switches of integrator 2 and the CMFB join
switches of both OTAs are not measured (pending list, boosted_switch_stress).

The latch bench ran two mismatch samples at ss_hot_low only (5.96 and 8.47 mV against 40 mV), because that
configuration's latch row names a single crossing. The 64-cycle modulator averages 48 cycles, so its mean code moves
in steps of 1/192 of full scale and 0.52 % is one step. Power in those runs was 0.48 to 0.67 mW.

The settling miss
-----------------

The three misses are all the crossings with ss transistors. Written out at ss_hot_low, the settling step rings at
about 35 MHz and is still ±0.06 % after 40 ns. At the ss sign-off corner the same ring is 0.024 % at 40 ns but
0.057 % at 42 to 45 ns, so the corner passes because the deck reads one instant near a zero of the ring. OTA1's
common-mode loop, whose margin fell to 50 to 58 degrees with the 50 uA tail that the extracted layout needed, is the
suspect. It is not mended yet and stands on the pending list (settle_crossings).

Earlier runs of single benches
------------------------------

The clock bench ran at the three corners and the six crossings before the whole run, on the schematic (delay 0.58
to 0.91 ns over all nine, gap 1.24 to 2.59 ns, DWA margin at least 0.59 ns). The stability and start-up benches ran
on OTA2's new CMFB at tt, ss, ff and the supply and temperature crossings, on the schematic, with cm_pm_int2 of 62.3
to 71.7 degrees and ready_us of 0.92 to 1.02 us. Those runs were made with `signoff sim` and were not kept.
