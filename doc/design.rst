Snirot design
=============

Snirot is a second-order, 9-level switched-capacitor delta-sigma modulator for a sensor readout channel, in IHP
SG13G2 with sg13_lv MOS and cap_cmim capacitors. It samples a ±0.7 V differential input at 10.24 MHz and shapes
its quantization noise out of an 80 kHz band, an oversampling ratio of 64. It runs from 1.08 to 1.32 V and from
-20 to 85 C. The clock and the two references (vrefp = 0.95 V, vrefn = 0.25 V) come from outside the block.

Loop
----

Both integrators delay by one sample, and both take the same 9-level DAC code. The loop is a feedback structure
(CIFB) with the coefficients below.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Set by
   * - a1, input and DAC into integrator 1
     - 0.25
     - Cs1 = 1 pF (eight 125 fF units) against Cint1 = 4 pF, per side
   * - c2, integrator 1 into integrator 2
     - 2
     - Cx2 = 2 Cint2
   * - d2, DAC into integrator 2
     - 1
     - Cd2 = Cint2, eight units
   * - k, quantizer gain
     - 2
     - thresholds at ±(2m + 1) × 43.75 mV differential, m = 0 to 3

With k d2 = 2 and k a1 c2 = 1 the noise transfer is (1 - z^-1)^2 and the signal transfer z^-2. In volts the
integrators are x1 += a1 (u - v) and x2 += 2 x1 - v, where v = (2n - 8)/8 × 0.7 V when n comparators are high.
An ideal loop at -3 dBFS reaches about 94 dB SQNR with a peak x1 of ±0.15 V and a peak x2 of ±0.19 V per side.
Latch offsets at the 40 mV limit widen these to ±0.165 V and ±0.25 V.

We use a1 = 0.25 rather than 0.5 because 0.5 doubles the swing of x1, and at 1.08 V the output stage of OTA1 then
has no gain left above its 0.6 V common mode. The price is a separate x1 sampling capacitor in integrator 2.

Both integrator outputs carry the signal (x2 is about u/2), so two errors are hardly shaped: the input error of
OTA1, x1/A(x1), enters at the input, and the thresholds of the quantizer are a static nonlinearity on x2 that the
loop suppresses by only 53 to 62 dB near the band edge. OTA1's gain curve and the latch offsets therefore have
tight targets (below).

The DAC is the eight input units of each side. Data weighted averaging (rtl/dwa.sv) selects
sel[(pointer + j) mod 8] for j < n and then moves the pointer to (pointer + n) mod 8, so every unit is used
equally often and the mismatch error is first-order shaped. From reset, codes 3, 4, 0, 2, 5, 3 give pointers
3, 7, 7, 1, 6, 1. A selected unit takes vrefp on its P side and vrefn on its N side in phi2d, and an unselected
unit the opposite.

Clocking
--------

The bench clock (50 % duty) becomes two non-overlapping phases and their delayed copies. Integrator 1 samples the
input and integrator 2 samples x1 in phi1. Both integrate in phi2, when the DAC units connect to the references.
Sampling is bottom-plate: the summing-node switches open on phi1 and phi2, and the plate switches follow on phi1d
and phi2d.

.. list-table::
   :header-rows: 1

   * - Phase
     - High during
     - Drives
   * - phi1
     - clock high, less the gap
     - summing-node side of Cs1, Cx2 and Cd2 to vrefn; latch evaluation
   * - phi1d
     - phi1, 0.5 to 1 ns late
     - boosted input switches (integrator 1), x1 switches (integrator 2)
   * - phi2
     - clock low, less the gap
     - summing-node side onto the OTA inputs
   * - phi2d
     - phi2, 0.5 to 1 ns late
     - DAC reference switches, gated by sel
   * - dwa_clk
     - rises as phi2d falls
     - DWA pointer register

Each delayed phase takes its delay from an rppd resistor (23/0.5 um) into a 25 um² MIM capacitor between a 4x
and a 16x inverter, and a buffer ahead of the undelayed drivers cancels the gates around the RC, so the delay
follows the passives rather than the transistors. A gate chain spreads about 2.5 times over supply, temperature
and process, more than the 0.5 to 1 ns window allows.

The latches decide as phi1 rises, on an x2 that has been still since the end of phi2. sel is combinational from
the decisions and the pointer, so it settles early in phi1 and holds until the pointer moves, after every DAC
switch has opened. phi1 itself is started from dwa_clk, so the pointer register is always clocked before a new
decision leaves the latches (at least 0.4 ns). The gap between phases is 1 to 3 ns. phi2 lasts 48.8 ns less the
gap and the delay, about 44 ns, and integrator 1 must settle to 0.05 % within 40 ns of it.

Voltages
--------

The input common mode is 0.6 V and vrefn serves as the common-mode level of the summing nodes. Both OTAs have
PMOS input pairs, so their summing nodes sit at 0.25 V and are switched by single NMOS devices with about 0.8 V
of overdrive at 1.08 V, slow and cold. The integrator outputs are held at 0.6 V by switched-capacitor CMFB. The
DAC takes vrefp through single PMOS and vrefn through single NMOS devices.

Any node between 0.4 and 0.8 V is switched by a boosted gate or moved off that range, because neither a single
device nor a transmission gate conducts there at 1.08 V, slow and cold. Boosted gates switch the input, the x1
samples and the output side of each CMFB refresh capacitor. The reference side of a refresh capacitor is split
into a half charged from vrefp through a PMOS and a half from vrefn through an NMOS, which average to 0.6 V when
they are joined. No gate-source or gate-drain voltage may exceed 1.1 times the supply, transients included, so a
boosted gate rises only as fast as its plate can follow.

Common-mode feedback
--------------------

Both OTAs hold their outputs at 0.6 V with switched-capacitor CMFB of the same form. Two sense capacitors join the
outputs to a sense node that sits at vrefn, so every switch on it is a single NMOS. Each output also carries two
refresh capacitors, one charged from vrefp through a PMOS and one from vrefn through an NMOS, whose common plate is
reset to vrefn. When the refresh capacitors are joined to the outputs through boosted switches (one bootgate per
output for its two switches), they pull the sense node towards vrefn + (outputs - 0.6 V). A small PMOS pair compares
the sense node with vrefn and closes the loop.

.. list-table::
   :header-rows: 1

   * - OTA
     - Refresh
     - Join
     - CMFB amplifier drives
   * - OTA1
     - phi2
     - phi1
     - the first-stage NMOS loads, through a cascoded 4:1 mirror
   * - OTA2
     - phi1
     - phi2
     - the gates of the second-stage PMOS sources, through a cascoded 4:1 sink into a PMOS diode

OTA2 refreshes in phi1 and joins in phi2, so its refresh capacitors are off the outputs when the latches decide on
the rising edge of phi1. In OTA2 the sense capacitors are 20 fF a side over 200 fF to ground, which keeps the
common-mode crossover (3 to 12 MHz on the stability bench, schematic, 2026-12-23) below the pole at the heavily loaded source gates.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
     - Ports
   * - integrator 1
     - cells/integrator1.spice
     - OTA1, 2 × 8 units of 125 fF (Cs1 and DAC), Cint1 of 2 × 32 units, boosted input switches, reference,
       top-plate and summing-node switches, unit drivers
     - vinp vinn x1p x1n sel0..7 phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias
       vdd vss
   * - OTA1
     - cells/ota1.spice
     - two-stage Miller with nulling resistor, PMOS input, cascoded second stage, switched-capacitor CMFB
     - inp inn outp outn phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd vss
   * - integrator 2
     - cells/integrator2.spice
     - OTA2, Cx2 (16 units a side), Cd2 (8 units), Cint2 (8 units of about 50 fF), boosted x1 switches, DAC
       switches and drivers
     - x1p x1n x2p x2n sel0..7 phases vrefp vrefn vcm ibias vdd vss
   * - OTA2
     - cells/ota2.spice
     - two-stage Miller with nulling resistor, PMOS input, switched-capacitor CMFB on the output sources
     - as OTA1
   * - boosted switch
     - cells/bootswitch.spice
     - bootswitch (one switch with its booster) and bootgate (one booster for several switches)
     - a b phi phi_b vdd vss; a gate phi phi_b vdd vss
   * - latch
     - cells/latch.spice
     - StrongARM with two input pairs and an SR latch
     - inp inn refp refn clk out vdd vss
   * - ladder
     - cells/ladder.spice
     - 32 rsil units from vrefp to vrefn, taps 9 to 23
     - vrefp vrefn t9 t11 .. t23 vcm vss
   * - quantizer
     - cells/quantizer.spice
     - ladder and eight latches (level above the leaf cells)
     - x2p x2n therm0..7 clk vrefp vrefn vcm vdd vss
   * - clock
     - cells/clock.spice
     - non-overlapping phases, delayed phases, DWA clock, drivers
     - clk phases dwa_clk vdd vss
   * - bias
     - cells/bias.spice
     - constant-gm reference with start-up, two 10 uA outputs
     - ibias1 ibias2 vdd vss
   * - modulator
     - cells/modulator.spice
     - the whole circuit (level above the leaf cells)
     - vinp vinn clk rst_n vrefp vrefn therm0..7 sel0..7 dwa_clk vdd vss
   * - DWA
     - rtl/dwa.sv
     - pointer register and rotator, in the loop through d_cosim
     - clk rst_n therm[7:0] sel[7:0] pointer[2:0]

Comparator i (0 to 7) is high when x2p - x2n exceeds (2i - 7) × 43.75 mV. It takes ladder tap 16 + (2i - 7) as
refp and 16 - (2i - 7) as refn. One input pair compares x2p with refp and the other refn with x2n, so each pair is
balanced at its own threshold. The pairs of the end comparators sit at 0.45 and 0.75 V, so the latch must still
decide when one pair is in weak inversion at 1.08 V, slow and cold.

Design targets
--------------

These are the targets that the blocks were sized to. They are not limits of the specification, and a missed
target is listed on the pending list with its figure.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Why
   * - in-band noise at -3 dBFS
     - kT/C 16.1 uV (17.6 at 85 C), OTA1 12 uV, quantization 7 uV, integrator 2 2 uV, 21.3 uV in all
     - 84.3 dB at typical and 83.6 dB at 85 C before distortion
   * - distortion
     - OTA1's gain curve and the latch offsets each below -95 dBFS
     - neither is shaped much
   * - DAC mismatch error
     - about -110 dBFS with DWA at three times the kit's unit sigma of 0.11 %
     - the limit is -90 dBFS
   * - OTA1
     - GBW at least 80 MHz at a feedback factor near 0.75, phase margin at least 65 degrees in both networks at ss,
       gain at least 72 dB within ±0.15 V and 66 dB within ±0.2 V per side, slew at least 50 V/us
     - a two-pole loop at 55 degrees needs 43 ns to settle, at 65 degrees 30 to 35 ns
   * - OTA2
     - GBW at least 100 MHz at a feedback factor near 0.24 (0.86 in hold), phase margin at least 55 degrees, gain at
       least 46 dB within ±0.3 V per side
     - its errors are shaped by integrator 1
   * - switches
     - at most 2 ns of series time constant in each DAC path (reference and summing-node switch) at ss
     - counted inside the 40 ns
   * - quantizer
     - offset sigma at most 3 mV (NMOS pairs of about 7 um² a device), decision within 10 ns at 1 mV overdrive at ss
     - an offset sigma of 8 mV costs up to 7 dB of SQNR
   * - ladder
     - 32 rsil units, at most 100 uA from the references
     - taps recover from kickback within phi1
   * - current from vdd
     - OTA1 290 uA, OTA2 100 uA, latches 30 uA, bias 30 uA, clock and drivers 50 uA
     - 0.60 mW at 1.2 V, 0.67 mW with the ladder, against the 1.2 mW limit
   * - capacitor area
     - about 17 pF of MIM, 11,300 um² before spacing and dummies
     - cap_cmim at 1.5 fF/um²
   * - DWA
     - under 150 cells, therm to sel within 10 ns at the slow corner
     - clocked once a sample
   * - run time
     - a 256-cycle whole-circuit run in at most 15 CPU minutes (aim 10) and the whole CI run in at most 260 CPU
       minutes, both on a machine where the settle bench takes 70 CPU seconds at tt
     - CI has 120 minutes and may have only a few cores

Real-number model
-----------------

model/snirot_model.sv carries the figures that are too long for transistors: SNDR over 65,536 cycles and the DAC
error of 20 mismatch draws. It runs the loop equations above on real numbers in Verilator, with rtl/dwa.sv itself
choosing the units. Integrator 1 takes C (vin - vref) / Cint1 from each of its sixteen units as sel asks, then
loses x1/A(x1) of each step to OTA1's finite gain and a fraction to incomplete settling. Integrator 2 takes
(Cx2 x1 - Cd2 v) / Cint2 with OTA2's gain curve. Eight latch thresholds decide on x2. Each integrator's white noise
is a seeded sequence at its input, integrator 1's flicker noise a seeded 1/f sequence beside it (thirteen
first-order sections an octave apart, from 78 Hz to 320 kHz), and each output is held within the range of its
gain curve.

The model bench (benches/model.py) makes its parameters itself at the run's corner and mismatch sample, from
short decks of the blocks (benches/model_params.py): each OTA's gain against its output in its feedback network,
the settle testbench's error, .noise of each integrator's two networks, the charge of every unit of the extracted
integrator 1 at the sample and without mismatch, and the thresholds of the quantizer with all eight latches on one
x2 behind a bench source. The noise of each network is the voltage across its sampling units, because the charge
that a network leaves on them is what the next cycle keeps. Its white part is integrated from 1 MHz to 20 GHz
and counts as aliased into every sample, and its flicker part is summed over the band. The noise is an estimate
from .noise, because ngspice has no periodic noise analysis. The DAC error takes each unit at three times the
sample's own random error on the extraction's pattern. The agreement bench drives the model's integrator 1 with
the input and sel sequence recorded from a transistor run, on integrator 1's own block simulations, and compares
x1 over 256 cycles without a fitted gain.

The latches' kickback moves the loop's thresholds to 1.3 to 2 times the design values (Design notes, "Quantizer
thresholds and the loop's load"). A second threshold search, with integrator 2 in the loop's phases driving the
latches, finds them, but costs about 14 CPU minutes a run, so it runs outside the sign-off (`make
model-loop-thresholds`).

Layout
------

The drawn core is integrator 1, as one cell: OTA1 with its CMFB, the boost generators beside their switches, the
16 units in a common-centroid array with one ring of dummies, Cint1's units, the switches and the unit drivers.
A short script (layout/) places the kit's device cells and draws the wiring. Each row of devices has its nets on
horizontal tracks below it, and the summing nodes, top plates and first-stage nets keep a free track on either
side. The top plates take the tracks farthest from the switch row, so that no other net's drop crosses them
while they float between phi1 and phi2. The extraction replaces the schematic of integrator 1 in every bench
of the sign-off, and integrator 1's own configuration judges settling on it.

Verification
------------

The sign-off command judges every row at tt (1.2 V, 27 C), ss (1.08 V, -20 C, resistors and capacitors wcs) and ff
(1.32 V, 85 C, bcs), with fixed-seed mismatch samples where matching matters. The README lists each bench, the rows
it feeds and its run time. Runs that are too long for CI (the corner crossings, long spectra) are make targets
whose results are recorded in doc/. The DWA goes through the stock OpenROAD flow at the slow and fast Liberty
corners, and its slack, routing and routed netlist are judged in the sign-off (DWA flow).
