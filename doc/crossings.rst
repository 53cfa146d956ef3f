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

Every other boosted switch is printed by the stress bench (below, "Boosted switch stress").

The latch bench ran two mismatch samples at ss_hot_low only (5.96 and 8.47 mV against 40 mV), because that
configuration's latch row names a single crossing. The 64-cycle modulator averages 48 cycles, so its mean code moves
in steps of 1/192 of full scale and 0.52 % is one step. Power in those runs was 0.48 to 0.67 mW.

Boosted switch stress
---------------------

The stress bench (benches/stress.sp) runs integrator 1 into integrator 2 with OTA2, one bias block and ideal
phases, with 0.6 pF a side on x2 in place of the latches. The input sits at plus full scale for four cycles and
then at minus full scale, and both DACs take 4, 4, 8, 8, 8, 8, 0, 0 and 0 units, the sequence that the loop
picks for that input from rest. x1 and x2 then stay within 0.35 V differential, and the input switches still meet
plates that come back from the opposite reference. The bench prints the peak gate-source and gate-drain voltage
of every boosted switch from the second cycle on, and the worst over the supply as stress_ratio (row
switch_stress, at most 1.1). The first cycle is left out because x1p jumps to about 0.95 V within 1 ns of the
release from the deck's initial values, which no clocked cycle repeats. Taken over the whole run, OTA1's join
xjhp read 1.149 V at ss_cold_high and 1.070 V at ss_hot_low (0.991 of that supply), still within the limit.

Figures are peak Vgs/Vgd in volts, integrator 1 extracted and the rest from the schematics. ss_cold_high and
ff_cold_high come from `signoff sim crossings/crossings.toml stress --corner ss_cold_high,ff_cold_high -j 2`
(2026-12-24, 15:35 UTC, 282 CPU s for both with the extraction), the other four from one run of the same bench at
those crossings (2026-12-24, 501 CPU s). The same deck alone took 134 CPU s at ss_cold_high.

.. list-table::
   :header-rows: 1

   * - Switch
     - ss_cold_high
     - ff_cold_high
     - ss_hot_low
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - integrator 1 input, P (xinp0 to 7)
     - 1.081/1.081
     - 1.023/1.038
     - 1.004/1.039
     - 0.985/1.055
     - 1.007/1.038
     - 0.988/1.040
   * - integrator 1 input, N (xinn0 to 7)
     - 1.066/1.066
     - 1.009/1.016
     - 1.007/1.011
     - 0.991/1.037
     - 1.011/1.019
     - 0.995/1.022
   * - OTA1 join xjhp
     - 1.058/1.067
     - 1.056/1.042
     - 0.885/1.041
     - 0.907/1.020
     - 0.955/1.056
     - 1.030/1.034
   * - OTA1 join xjlp
     - 1.058/0.928
     - 1.056/0.870
     - 0.885/0.762
     - 0.907/0.712
     - 0.955/0.792
     - 1.030/0.838
   * - OTA1 join xjhn
     - 1.034/1.040
     - 0.973/1.013
     - 0.851/1.028
     - 0.798/1.003
     - 0.898/1.039
     - 0.927/1.007
   * - OTA1 join xjln
     - 1.034/1.033
     - 0.973/0.972
     - 0.851/0.850
     - 0.798/0.797
     - 0.898/0.897
     - 0.927/0.926
   * - integrator 2 sample, P
     - 1.140/1.139
     - 1.090/1.081
     - 0.942/0.943
     - 0.908/0.891
     - 1.008/1.009
     - 1.031/1.020
   * - integrator 2 sample, N
     - 1.148/1.139
     - 1.098/1.086
     - 0.944/0.945
     - 0.901/0.892
     - 1.015/1.010
     - 1.033/1.022
   * - integrator 2 Cx2 join, P
     - 1.147/1.146
     - 1.089/1.089
     - 0.947/0.946
     - 0.898/0.897
     - 1.018/1.017
     - 1.027/1.026
   * - integrator 2 Cx2 join, N
     - 1.148/1.147
     - 1.091/1.090
     - 0.947/0.947
     - 0.899/0.899
     - 1.018/1.018
     - 1.028/1.028
   * - OTA2 join xjhp
     - 1.151/1.151
     - 1.095/1.095
     - 0.958/1.007
     - 0.910/0.991
     - 1.026/1.025
     - 1.036/1.035
   * - OTA2 join xjlp
     - 1.151/1.151
     - 1.095/1.095
     - 0.958/0.958
     - 0.910/0.909
     - 1.026/1.025
     - 1.036/1.035
   * - OTA2 join xjhn
     - 1.150/1.150
     - 1.090/1.090
     - 0.949/1.007
     - 0.902/0.991
     - 1.020/1.020
     - 1.028/1.028
   * - OTA2 join xjln
     - 1.150/1.150
     - 1.090/1.090
     - 0.949/0.949
     - 0.902/0.901
     - 1.020/1.020
     - 1.028/1.028
   * - stress_ratio (at most 1.1)
     - 0.872
     - 0.832
     - 0.964
     - 0.977
     - 0.880
     - 0.867

No switch comes near the limit. The closest is integrator 1's P input switch at ff_hot_low, whose gate-drain
voltage of 1.055 V is 0.133 V below 1.19 V. At 1.32 V the highest figures are the boost itself, up to 1.15 V on
integrator 2 and OTA2. At 1.08 V they come from a switch's own turn-on edge, where the boosted gate dips 30 to
100 mV below ground just before it rises while the plate sits near vrefp. The kick of the latches' reset on x2
(Design notes, "x2 above the supply after each decision") is not in this bench, because the latches are a fixed
load here, so OTA2's join figures leave it out.

The settling miss
-----------------

The three misses are all the crossings with ss transistors. Written out at ss_hot_low, the settling step rings
and is still ±0.06 % after 40 ns. At the ss sign-off corner the same ring is 0.024 % at 40 ns but 0.057 % at 42 to
45 ns, so the corner passes because the deck reads one instant near a zero of the ring. Copies of the settle and
stability decks run on 2026-12-24 showed that the ring is OTA1's common mode at about 24 MHz, converted to a
differential error by the split outputs, and that the extraction's wiring, most of it on the CMFB mirror's diode
node, takes the common-mode margin at ss_hot_low from 55.2 to 42.7 degrees. A CMFB amplifier of twice the width
and current settled to 0.007 to 0.042 % at the ss corner and crossings on the extracted netlist, but it is not
drawn yet, so the row stands on the pending list (settle_crossings, Design notes, "Extracted settling rings after
40 ns").

Earlier runs of single benches
------------------------------

The clock bench ran at the three corners and the six crossings before the whole run, on the schematic (delay 0.58
to 0.91 ns over all nine, gap 1.24 to 2.59 ns, DWA margin at least 0.59 ns). The stability and start-up benches ran
on OTA2's new CMFB at tt, ss, ff and the supply and temperature crossings, on the schematic, with cm_pm_int2 of 62.3
to 71.7 degrees and ready_us of 0.92 to 1.02 us. Those runs were made with `signoff sim` and were not kept.
