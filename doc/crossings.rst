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

All figures below come from one run of `make crossings` with CROSSINGS_JOBS=5 (`signoff run -j 5 --only spec
crossings/crossings.toml`) on 2026-12-24, 23:14 to 00:00 UTC, 2,601 s for its spec check on a machine that also
carried three other runs. Integrator 1 was simulated from its extracted layout (capacitance only), every other
block from its schematic. The circuits were those of revision 951e9a3, with OTA1's CMFB amplifier at twice the
width and current, its second stage at 100 uA a side and OTA2's sense capacitor returned to vrefn. The run ended
SIGNOFF PARTIAL (only the spec check runs) with all 13 rows met at every crossing.
Since then the boost generators of integrator 1 are drawn in fingers of up to 4 um instead of one a switch, the
latch bench ramps by 1 mV a cycle instead of 0.5 mV, and the DWA's adc_bridge has a band between its
thresholds. The crossings were not run again after those changes.

The run before it (2026-12-23, 13:20 to 14:55 UTC, before those changes) missed settle_int1 at the three crossings
with ss transistors, 0.086 % at ss_hot_low, 0.097 % at ss_cold_high and 0.083 % at ss_fast_passives ("The settling
miss", below); its other figures were within a few degrees or hundredths of those below.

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
     - 0.0096
     - 0.0021
     - 0.0007
     - 0.00006
     - 0.0024
     - 0.0003
   * - pm_int1, deg (at least 55)
     - 78.0
     - 78.5
     - 71.9
     - 72.4
     - 72.5
     - 78.9
   * - pm_int2, deg (at least 55)
     - 65.4
     - 63.4
     - 62.2
     - 58.4
     - 60.7
     - 62.8
   * - cm_pm_int1, deg (at least 45)
     - 68.9
     - 71.7
     - 66.0
     - 66.8
     - 66.0
     - 71.5
   * - cm_pm_int2, deg (at least 45)
     - 70.4
     - 69.8
     - 64.6
     - 63.1
     - 63.1
     - 72.0
   * - startup, us (at most 10)
     - 1.02
     - 1.02
     - 1.02
     - 1.02
     - 1.02
     - 1.02
   * - dc_code at vin = 0.5, 64 cycles, % (at most 1)
     - 0.00
     - 0.00
     - 0.00
     - 0.52
     - 0.00
     - 0.52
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
     - 1.006 V
   * - ff_cold_high
     - 1.32 V
     - 0.998 V
     - 1.003 V
   * - ss_hot_low
     - 1.08 V
     - 1.007 V
     - 1.014 V
   * - ff_hot_low
     - 1.08 V
     - 0.991 V
     - 1.024 V

Every other boosted switch is printed by the stress bench (below, "Boosted switch stress").

The latch bench ran two mismatch samples at ss_hot_low only (5.96 and 8.47 mV against 40 mV), because that
configuration's latch row names a single crossing. The 64-cycle modulator averages 48 cycles, so its mean code moves
in steps of 1/192 of full scale and 0.52 % is one step. Power in those runs was 0.53 to 0.81 mW (0.81 mW at ff_cold_high, 1.32 V; the power row
is judged at tt only).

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

Figures are peak Vgs/Vgd in volts, integrator 1 extracted and the rest from the schematics, from the run of
`make crossings` named above. The run before OTA1's and OTA2's changes (2026-12-24, `signoff sim` at the six
crossings) gave figures within 0.02 V of these.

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
     - 1.023/1.033
     - 1.004/1.038
     - 0.986/1.045
     - 1.007/1.043
     - 0.989/1.027
   * - integrator 1 input, N (xinn0 to 7)
     - 1.067/1.066
     - 1.009/1.010
     - 1.007/1.016
     - 0.991/1.027
     - 1.011/1.019
     - 0.995/1.008
   * - OTA1 join xjhp
     - 1.045/1.062
     - 1.059/1.043
     - 0.876/1.039
     - 0.912/1.022
     - 0.943/1.052
     - 1.032/1.035
   * - OTA1 join xjlp
     - 1.045/0.931
     - 1.059/0.869
     - 0.876/0.763
     - 0.912/0.710
     - 0.943/0.794
     - 1.032/0.837
   * - OTA1 join xjhn
     - 1.036/1.037
     - 0.972/1.013
     - 0.852/1.027
     - 0.796/1.004
     - 0.900/1.036
     - 0.927/1.008
   * - OTA1 join xjln
     - 1.036/1.036
     - 0.972/0.972
     - 0.852/0.851
     - 0.796/0.795
     - 0.900/0.899
     - 0.927/0.926
   * - integrator 2 sample, P
     - 1.140/1.139
     - 1.088/1.080
     - 0.943/0.943
     - 0.914/0.891
     - 1.008/1.009
     - 1.033/1.020
   * - integrator 2 sample, N
     - 1.148/1.140
     - 1.097/1.085
     - 0.944/0.945
     - 0.899/0.891
     - 1.014/1.009
     - 1.032/1.021
   * - integrator 2 Cx2 join, P
     - 1.148/1.147
     - 1.090/1.089
     - 0.947/0.946
     - 0.898/0.897
     - 1.019/1.018
     - 1.027/1.026
   * - integrator 2 Cx2 join, N
     - 1.148/1.147
     - 1.090/1.089
     - 0.947/0.947
     - 0.899/0.899
     - 1.019/1.018
     - 1.028/1.027
   * - OTA2 join xjhp
     - 1.151/1.151
     - 1.095/1.095
     - 0.958/1.006
     - 0.910/0.989
     - 1.026/1.026
     - 1.035/1.035
   * - OTA2 join xjlp
     - 1.151/1.151
     - 1.095/1.095
     - 0.958/0.958
     - 0.910/0.910
     - 1.026/1.026
     - 1.035/1.035
   * - OTA2 join xjhn
     - 1.150/1.150
     - 1.091/1.091
     - 0.949/1.007
     - 0.901/0.989
     - 1.019/1.020
     - 1.028/1.028
   * - OTA2 join xjln
     - 1.150/1.150
     - 1.091/1.091
     - 0.949/0.949
     - 0.901/0.901
     - 1.019/1.020
     - 1.028/1.028
   * - stress_ratio (at most 1.1)
     - 0.872
     - 0.831
     - 0.962
     - 0.968
     - 0.876
     - 0.863

No switch comes near the limit. The closest is integrator 1's P input switch at ff_hot_low, whose gate-drain
voltage of 1.045 V is 0.143 V below 1.19 V. At 1.32 V the highest figures are the boost itself, up to 1.15 V on
integrator 2 and OTA2. At 1.08 V they come from a switch's own turn-on edge, where the boosted gate dips 30 to
100 mV below ground just before it rises while the plate sits near vrefp. The kick of the latches' reset on x2
(Design notes, "x2 above the supply after each decision") is not in this bench, because the latches are a fixed
load here, so OTA2's join figures leave it out.

The settling miss, mended
-------------------------

In the run of 2026-12-23 the three misses were the crossings with ss transistors. Written out at ss_hot_low, the
settling step rang and was still ±0.06 % after 40 ns, and at the ss sign-off corner the same ring was 0.024 % at
40 ns but 0.057 % at 42 to 45 ns. Copies of the settle and stability decks showed that the ring was OTA1's common
mode at about 24 MHz, converted to a differential error by the split outputs, and that the extraction's wiring,
most of it on the CMFB mirror's diode node, took the common-mode margin at ss_hot_low from 55.2 to 42.7 degrees.
OTA1's CMFB amplifier now has twice the width and current, which took the ring away, and its second stage 100 uA a
side instead of 80, which shortened the slew that then set the error at ss (Design notes, "Extracted settling
rings after 40 ns" and "Extracted settling of 0.049 % at ss after the CMFB mend"). settle_int1 is now 0.0096 % at
worst over the crossings, and cm_pm_int1 66.0 to 71.7 degrees.

Earlier runs of single benches
------------------------------

The clock bench ran at the three corners and the six crossings before the whole run, on the schematic (delay 0.58
to 0.91 ns over all nine, gap 1.24 to 2.59 ns, DWA margin at least 0.59 ns). The stability and start-up benches ran
on OTA2's new CMFB at tt, ss, ff and the supply and temperature crossings, on the schematic, with cm_pm_int2 of 62.3
to 71.7 degrees and ready_us of 0.92 to 1.02 us. Those runs were made with `signoff sim` and were not kept.
