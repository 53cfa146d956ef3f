Snirot datasheet
================

Snirot is a second-order, 9-level switched-capacitor delta-sigma modulator for a sensor readout channel, in IHP
SG13G2 (sg13_lv MOS, cap_cmim). It samples a ±0.7 V differential input at 10.24 MHz and gives a 9-level
thermometer code whose quantization noise is shaped out of an 80 kHz band (OSR 64). Data weighted averaging
rotates the eight unit elements of the feedback DAC, so their mismatch is first-order shaped. A decimation filter
follows outside the block.

Every figure below names its source: the real-number model, the schematic, or the extracted layout of integrator
1 (the only block drawn so far). The runs are named beside each table.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - differential input, common mode 0.6 V, full scale ±0.7 V differential
   * - clk
     - in
     - 10.24 MHz sampling clock, 50 % duty
   * - rst_n
     - in
     - reset of the DWA pointer, low active
   * - vrefp, vrefn
     - analog in
     - references, 0.95 V and 0.25 V
   * - therm0 to therm7
     - out
     - latch decisions, thermometer code, valid from phi1's rise to the next one
   * - sel0 to sel7
     - out
     - DWA selection of the DAC units (for test)
   * - dwa_clk
     - out
     - the DWA pointer clock (for test)
   * - vdd, vss
     - supply
     - 1.2 V nominal

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
   * - supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -20 C
     - 27 C
     - 85 C
   * - sampling rate
     -
     - 10.24 MHz
     -
   * - input common mode
     -
     - 0.6 V
     -

The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow passives) and ff (1.32 V, 85 C, fast passives).

Specification
-------------

Every row comes from the `.ci/run` of 9bd60d7 (2026-12-26 from 18:53 UTC, a clean clone with an empty HOME), whose
circuits and benches are those of this revision: the transistor rows from its sign-off's runs at tt, ss and ff, the
model rows from its 27 model-bench runs (three mismatch samples at each corner for sndr, the nominal parameters for
sndr_typical, 20 samples at tt for dac_error), and the DWA rows from its dwa_flow bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - SNDR at -3 dBFS, 80 kHz, with DWA and mismatch (sndr)
     - ≥ 80 dB
     - 78.53 to 79.22 dB over samples 1 to 3, missed
     - 79.50 to 80.35 dB, missed in sample 1
     - 77.49 to 77.94 dB, missed
     - model
   * - SNDR at typical, stretch (sndr_typical)
     - ≥ 84 dB
     - 78.77 dB, missed
     -
     -
     - model
   * - in-band DAC mismatch error, 20 draws at 3 sigma (dac_error)
     - ≤ -90 dBFS
     - -112.92 dBFS, worst of 20 samples (sample 18)
     -
     -
     - model
   * - model against transistors, integrator 1 over 256 cycles, no fitted gain (agreement)
     - ≤ 2 %
     - 0.873 %
     - 0.721 %
     - 1.699 %
     - model and extracted integrator 1
   * - integrator 1 settling error 40 ns after a full-scale step (settle_int1)
     - ≤ 0.05 %
     - 0.0018 %
     - 0.0078 %
     - 0.0008 %
     - extracted
   * - integrator 1 phase margin (pm_int1)
     - ≥ 55°
     - 76.0°
     - 78.9°
     - 72.0°
     - schematic
   * - integrator 2 phase margin (pm_int2)
     - ≥ 55°
     - 62.7°
     - 62.0°
     - 56.6°
     - schematic
   * - common-mode margins (cm_pm_int1, cm_pm_int2)
     - ≥ 45°
     - 69.0°, 68.8°
     - 69.2°, 71.7°
     - 69.0°, 62.3°
     - schematic
   * - start-up after the supply ramp (startup)
     - ≤ 10 µs
     - 1.02 µs
     - 1.02 µs
     - 1.02 µs
     - schematic
   * - latch offset, 40 samples (latch_offset)
     - < 40 mV
     -
     - 12.9 mV
     -
     - schematic
   * - mean code error at -0.5, 0, +0.5 of full scale (dc_code)
     - ≤ 1 %
     - 0.125, 0.125, 0.125 %
     - 0.000, 0.000, 0.000 %
     - 0.000, 0.125, 0.000 %
     - extracted integrator 1
   * - sine gain error at -3 dBFS, 256 cycles (sine_gain)
     - ≤ 1 %
     - 0.068 %
     -
     -
     - extracted integrator 1
   * - power from supply and references (power)
     - ≤ 1.2 mW
     - 0.647 mW
     -
     -
     - extracted integrator 1
   * - DWA setup and hold slack, slow and fast, 5 % derate (dwa_setup, dwa_hold)
     - ≥ 0
     - 41.6 ns, 0.233 ns
     -
     -
     - routed DWA
   * - DWA routing violations (dwa_route)
     - 0
     - 0
     -
     -
     - routed DWA

The noise that holds SNDR below 80 dB is OTA1's, held on the sampling units at the end of each integration. At tt
the model takes integrator 1's white noise as 236.6 µV a sample referred to the input (89.6 µV of it from the
sampling phase, 219.0 µV from the integrating phase) and its flicker noise as 20.7 µV in band, applied as a 1/f
sequence. These are estimates from .noise of each phase's network, because ngspice has no periodic noise analysis
(model bench at tt in the `.ci/run` named above). The model's quantizer thresholds are those of the latches behind
a bench source. Searched with integrator 2 driving the latches as in the loop, they lie 1.3 to 2 times as far
from zero, and the SNDR is 0.05 to 0.5 dB lower (Design notes, "Quantizer thresholds and the loop's load"). The
design notes give the block simulations behind every model parameter.

The whole-circuit runs read the DWA's inputs through bridges with a band between 0.4 and 0.6 of the supply. With a
single threshold at mid-supply some of those runs stopped in ngspice with 'timestep too small' (Design notes,
"Whole-circuit run stopped at tt, vin = 0.5"); with the band all nine modulator runs and the three agreement runs
of the `.ci/run` above went through, as in the `.ci/run` of da06fce. The stops' cause is not proven, so a later change of circuit or options can
still meet one.

Curves
------

The model curves use the parameters of one model-bench run at tt, nominal sample, and are drawn by `make
datasheet` (doc/plots.py). The settling step is from the settle bench on the extracted integrator 1 and the loop
gains from the stability bench on the schematic, both at tt. Each plot names the run that made it, the `make
datasheet` of 2026-12-25, 20:18 UTC, on 6d2d56d, whose circuits, benches and model are those of this revision
but for the bias block's layout (a second p-well tie), which the settle curve's extraction holds; settle_int1 at tt
on the extraction reads 0.0020 % in integrator 1's configuration in both the `.ci/run` of 211aab4 (the circuits of
6d2d56d) and that of 9bd60d7.
The flicker noise of integrator 1 shows in the spectrum below about 2 kHz.

.. image:: datasheet_spectrum.png

.. image:: datasheet_sndr.png

.. image:: datasheet_dac_error.png

.. image:: datasheet_dc_transfer.png

.. image:: datasheet_settle.png

.. image:: datasheet_loop_gains.png

.. image:: integrator1_layout.png

Overload
--------

In the model each integrator's output is held within the range of its measured gain curve, which stands in for
the OTA's swing (±0.6 V differential at tt). Above 0 dBFS the quantizer saturates at code 0 or 8 and the
integrators run into that range. The figures of an overload of 4096 cycles inside a -3 dBFS sine, and of the
recovery after it, are printed by `make datasheet` and listed below (model, nominal parameters at tt, the `make
datasheet` named above). Recovery counts the cycles after the overload ends until both integrators stay within
1.02 times their peaks at -3 dBFS.

.. list-table::
   :header-rows: 1

   * - Overload
     - Peak x1
     - Peak x2
     - Recovery
   * - none, -3 dBFS
     - 0.285 V
     - 0.379 V
     -
   * - 0 dBFS
     - 0.389 V
     - 0.598 V
     - 0 cycles
   * - +1 dBFS
     - 0.600 V
     - 0.598 V
     - 0 cycles
   * - +3 dBFS
     - 0.600 V
     - 0.598 V
     - 0 cycles
   * - +6 dBFS
     - 0.600 V
     - 0.598 V
     - 1 cycle

At 0 dBFS the SNDR falls to 62.3 dB, because x2 reaches the end of OTA2's measured range and the loop clips the
peaks. With its outputs held at their limits the loop does not wind up, so it is back within its normal swing
within a cycle of the input's return to -3 dBFS. The model holds the outputs at the limit of the gain curve, and the
transistor OTAs lose their gain more gradually, so the transistor loop may take longer. That was not simulated,
because an overload on transistors takes a whole-circuit run.

The DC transfer error at ten inputs between -0.9 and 0.9 of full scale stays within ±0.010 % of full scale
(4096 cycles each), and the worst DAC error of the 20 draws of the curve above is -112.1 dBFS with DWA against
-62.1 dBFS with a plain thermometer selection.
