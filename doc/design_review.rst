Design review
=============

The design was reviewed before any circuit was drawn, by hand calculation and by difference equations of the ideal
loop. Nothing was simulated in the review itself. Each finding below names the case that broke the design, what was
changed, and the run that now covers it. A cover whose bench or part is not built yet or misses its row stands on the pending list of sign-off.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A latch pair that compares x2p with x2n is 306 mV off balance at comparator 7, fully steered, so tail
       mismatch sets the threshold.
     - blocker
     - One pair takes x2p against refp, the other refn against x2n, each balanced at its threshold.
     - latch bench (latches 0, 4 and 7)
   * - R2
     - Counting the DAC error against the nominal unit keeps the common unit error, a copy of the signal. Twenty
       draws at 3 sigma read -55 to -69 dBFS.
     - blocker
     - Each unit's error is taken against the mean of its own side, and the element error is the sum of both sides.
     - model bench (dac_error) and its unit tests (tests/test_model_measure.py)
   * - R3
     - GBW 60 MHz at 55 degrees reaches 0.05 % only after 43 to 46 ns, past the 40 ns.
     - blocker
     - OTA1 is designed for at least 80 MHz and 65 degrees at ss, with a nulling resistor, and each DAC path keeps
       its switch time constant under 2 ns.
     - settle bench at every corner
   * - R4
     - A gain that drops from 72 to 60 dB over the swing limits SNDR to 79 to 81 dB.
     - blocker
     - Gain windows of 72 dB within 0.15 V and 66 dB within 0.2 V per side.
     - model bench with the gain curves measured at each corner and sample
   * - R5
     - Latch offsets act as distortion on x2, which carries the signal; 8 mV sigma costs up to 7 dB.
     - major
     - Latches are sized for 3 mV sigma. The 40 mV row is unchanged.
     - latch bench; model bench with the thresholds bisected at each corner and sample
   * - R6
     - The end latches work with one pair near weak inversion at 1.08 V, slow and cold, so a centre-only bench
       would miss their offset.
     - major
     - The latch bench measures latches 0, 4 and 7 and reports the worst.
     - latch bench, 40 samples at ss
   * - R7
     - Two free-running loops decorrelate after one flipped decision, so their x1 can differ by 2 to 4 % with an
       accurate model.
     - major
     - The model's integrator 1 is driven by the same input and the recorded sel sequence; the gain is fitted after
       the first 8 cycles.
     - agreement bench at tt, ss and ff (CI)
   * - R8
     - In hold the feedback factors rise (0.75 to 0.92 and 0.24 to 0.86), and a 55 degree design in phi2 drops to
       32 to 46 degrees.
     - major
     - The stability bench runs both networks, differential and common mode, and reports the worse.
     - stability bench
   * - R9
     - A single NMOS at the 0.6 to 0.75 V CMFB nodes has too little gate drive at ss, and the refresh stalls.
     - major
     - Boosted output-side switches, reference side split into a vrefp half and a vrefn half.
     - stability bench (common-mode loops), startup bench
   * - R10
     - A boosted gate that jumps while its plate sits at vrefn sees 1.4 to 1.9 V gate to drain.
     - major
     - Boosted gates rise only as fast as their plates follow; every Vgs and Vgd stays within 1.1 times the supply.
     - settle bench prints the peak Vgs and Vgd of an input switch
   * - R11
     - The pointer advanced on the falling edge of phi2 while phi2d still held the DAC switches on.
     - minor
     - The pointer clocks on the falling edge of phi2d.
     - modulator bench at ff; DWA flow hold slack (dwa_hold)
   * - R12
     - Fault reruns of whole-circuit rows pushed sign-off past its CPU budget.
     - major
     - Faults aim at short rows, and the whole-circuit deck is timed on its first netlist.
     - CI run time recorded in the README
   * - R13
     - SQNR, current and swing figures were optimistic.
     - minor
     - Figures corrected; gain windows widened to 0.2 V (OTA1) and 0.3 V (OTA2).
     - model bench; power row on the modulator bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Coupling of about 2 fF from each reference-switch gate line to the summing node in the drawn integrator 1
       lowers the DAC gain by about 5 %, which moves the mean code at half scale by nearly 3 % of full scale. Settling,
       DRC and LVS would all stay clean.
     - major
     - The extracted integrator 1 goes back into the whole modulator, held to the dc_code limit at every corner, and
       its extracted unit capacitors feed the model.
     - modulator bench on the extracted integrator 1 (dc_code at every corner)
   * - S2
     - With a 1 ns phi2d delay and a 1 ns gap, phi1 and the DWA clock rise together at ff, and new latch decisions can
       reach the pointer register before its clock edge.
     - major
     - phi1's rising edge is derived from the DWA clock edge in the clock block, so it follows it by a stated
       minimum at every corner.
     - clock bench (dwa_margin_ns)
   * - S3
     - A 10 us supply ramp pushes enough displacement current into the bias to start it even with a broken start-up
       device, so a ramp alone does not show start-up.
     - major
     - The startup bench adds a run at full, steady supply with the bias held in its zero-current state at the
       start, and ready_us is the worst of all runs.
     - startup bench

Third review
------------

This review took the specification and the design of the drawn integrator 1 and the model, and worked cases by
hand. One more claim, that a configuration of kind models can't simulate a drawn cell, was wrong: a cell with a
`layout` key is simulated from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With 15 CPU minutes a whole-circuit run, the sign-off with the model and the extracted core costs about
       390 CPU minutes: 49 minutes on 8 cores, but 98 on 4 and 130 on 3, past CI's 120.
     - major
     - The whole CI run is budgeted in CPU minutes (260 with the drawn core, 320 with the model), measured with
       the extracted core at every corner, and a whole-circuit run aims at 10 CPU minutes.
     - the CPU table of the README
   * - T2
     - OTA2's CMFB switched its common plates at the mirror level (0.55 to 0.93 V) through transmission gates,
       where neither device has overdrive at 1.08 V, slow and cold.
     - major
     - The switched nodes move off the mirror level, as in OTA1: sense node at vrefn on single NMOS switches,
       reference halves from vrefp and vrefn, and a small CMFB amplifier on the source gates.
     - cm_pm_int2 and the startup bench at every corner and at the crossings
   * - T3
     - Settling at ss is 0.029 % on the schematic, a time constant near 4.9 ns. 7 % less closed-loop bandwidth
       from OTA1's own wiring, input gates and the summing-node wires gives 0.051 %, which neither LVS nor an
       extraction without OTA1 would show.
     - major
     - Integrator 1 is drawn as one cell with OTA1, its CMFB, the boost generators, the array, the dummies, the
       switches and the drivers.
     - settle_int1 on the extraction at every corner (integrator 1's own sign-off configuration)
   * - T4
     - The specification asks for two planted faults in circuits, one of which moves a model figure, and a slip
       in the model's code or in the DWA is not a circuit fault.
     - major
     - A SPICE slip whose effect reaches the model through its block simulations (OTA1's gain curve) is planted
       against sndr. Slips in the model's code are pytest cases.
     - not built yet: the model fault (on the pending list)

Review of OTA2's CMFB and the delayed phases
--------------------------------------------

One reviewer who had no part in either change read the specification and the design description, and worked
cases by hand. Headroom of every CMFB node at both extreme corners, start-up of the CMFB from outputs at 0 V and at
the supply, the order of refresh, join and decision, the non-overlap of the delayed phases and the DWA margin held.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The rppd (12 kohm) and the 25 um² MIM (37.5 fF) alone give 0.25 to 0.38 ns, below the 0.5 ns floor, so
       about half of the delay is the 16x receiver's gate, which the design does not state.
     - major
     - None yet. The delay was measured with the kit's transistors on both edges of both phases: 0.58 to 0.91 ns
       over the three corners and six crossings. A longer resistor and a small inverter between the RC and the 16x
       would make it follow the passives more closely.
     - clock bench at every corner and at the crossings
   * - C2
     - The 16x receiver on the slow ramp draws a through-current spike of 1 to 2 mA on the shared supply 0.5 to 1 ns
       after phi1 rises, while the latches may still be regenerating.
     - minor
     - No change. Measured, the spike is 0.01 to 0.68 mA over the corners and crossings and ends within 0.91 ns of
       phi1's edge, before the latches regenerate (from 1.0 ns after the edge at the earliest) (Design notes,
       "Crossover current of the delayed-phase receivers").
     - a copy of the clock bench deck with the receivers' supply split out, at the three corners and six
       crossings, 2026-12-24 (outside CI); coupling through a real supply not simulated
   * - C3
     - The shared boosted gate of OTA2's join switches follows the output, while the vrefn half's plate is still at
       0.25 V, so at 1.32 V with the output at 0.85 V its gate-drain voltage reaches about 1.8 V against 1.45 V.
       OTA1's CMFB joins the same way.
     - major
     - No change. The stress bench prints every boosted switch, and the joins peak at 1.151 V gate-drain (OTA2's,
       ss_cold_high, against 1.45 V) and 1.067 V (OTA1's). No gate-drain peak exceeds the gate-source peak of its
       crossing, so the plate follows the rising gate, and the 1.8 V of the hand calculation does not occur (Corner crossings, "Boosted switch
       stress").
     - stress bench at the six crossings, row switch_stress (outside CI)
   * - C4
     - OTA2's 200 fF sense capacitor returns to vss, while the pair compares with vrefn, so a supply bounce
       moves x2's common mode and with it the end comparators' thresholds.
     - minor
     - The 200 fF now returns to vrefn (Design notes, "Sense capacitor returned to vrefn"). In the benches vss and
       the references share ground, so no run shows a bounce; the runs show that the loop kept its margins.
     - stability bench at tt, ss and ff, rows pm_int2 and cm_pm_int2 (CI), and at the six crossings (outside CI)

Review of whole-circuit waveforms
---------------------------------

This review read x1, x2 and the codes of whole-circuit runs of the first cut at ss and ff, every time point.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Around the start of phi2, integrator 2's outputs jump by up to 0.5 V for about 2 ns and rise above the
       supply (1.31 V at 1.08 V, ss, during a -3 dBFS sine; 1.55 V at 1.32 V, ff, near full scale), so the latch
       inputs and OTA2 see more than 1.1 times the supply.
     - major
     - None yet. The jump starts as phi1 falls, when the latches reset and their input devices return charge to
       x2 (Design notes, "x2 above the supply after each decision"). The modulator bench prints x1_peak_ratio and
       x2_peak_ratio. The row of at most 1.1 comes with the quantizer's isolation or preamplifier.
     - modulator bench, printed (pending list)
   * - W2
     - In the loop the thresholds sit 1.3 to 1.5 times as far from zero as designed, because x2 falls by about
       12 % within 5 ns of phi1 rising as the latches decide. The latch bench gives each latch its own source and
       can't see this.
     - major
     - None yet. The model bench finds the thresholds with all eight latches on one x2 behind a source
       that stands in for OTA2, at every corner and sample, and the model decides on them (2.6 to 28.1 mV outside their design
       values at tt). That source is 1 kohm and 0.5 pF a side, not OTA2 itself, and gives far smaller shifts than
       the loop shows, so OTA2's own response to the kick is not in the model yet. The quantizer is not mended.
     - model bench (pending list), and the search in the loop of M5 (outside CI)

Review of the model's figures
-----------------------------

This review reran the noise decks of the model bench on the extracted integrator 1 at tt and ff, split their
output by device (each source kept in the noise1 plot and summed by hand against onoise_total, because ngspice
prints the per-device totals of OSDI devices about 1e10 too high), rederived the noise referral from charge
conservation, and read the threshold decks, the agreement figure and the DAC error code against whole-circuit
runs. With the parameters of a tt run, switching integrator 1's noise off raised the model's SNDR by 13.1 dB,
while the gain curves, thresholds, DAC mismatch and settling were each worth 0.15 dB or less.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The phi2 noise was taken across Cint1 and referred through Cint1/Cs1. The charge that the next cycle keeps
       is Cs1 times the voltage across the units, and the voltage across Cint1 is (1 + Cp/Cs1) times that, with
       Cp about 345 fF, so OTA1's part read 1.34 times too high (282 against 216 uV a sample at tt).
     - major
     - The integrating network is observed across the units, as the sampling network was. Integrator 2's deck
       is referred the same way.
     - model bench (sndr), tests of the referral in tests/test_model_params.py, and the transient check
       (`make noise-referral`, outside CI), which agrees within 4 % on the schematic but reads 18 % above the
       new referral on the extraction (Design notes, "Integrator 1's noise in the model"; pending list)
   * - M2
     - The phi1 and phi2 copies of each integrator in the noise decks shared one 10 uA bias output, so each OTA
       ran at half its current.
     - major
     - Each copy has a bias block of its own.
     - model bench (sndr)
   * - M3
     - Gate-leakage shot noise into the floating summing node rises as 1/f², so the integral from 1 kHz held
       34 uV at tt and 112 uV at ff of a term whose in-band effect is about 0.1 uV.
     - minor
     - The white part is integrated from an edge above that term.
     - model bench (sndr)
   * - M4
     - Flicker noise was counted as white and divided by the oversampling ratio, but about 21 uV of it lies in
       the band (32 % of the in-band noise power at tt).
     - major
     - The model applies the in-band flicker noise as a seeded 1/f sequence sized from .noise, beside the white
       samples.
     - model bench (sndr), tests of the 1/f sequence in tests/test_model_loop.py and of the flicker sum in
       tests/test_model_params.py
   * - M5
     - The threshold decks drove the eight latches from 1 kohm and 0.5 pF, but in the loop the latches decide
       while their own kickback has pulled x2 to about 0.71 of its held value at ss, so the model's thresholds
       were 2.6 to 28 mV off where the loop's are up to about 140 mV off.
     - major
     - A search with integrator 2 in the loop's phases driving the latches, whose threshold is the held x2 at
       which a decision flips, is built. It costs about 14 CPU minutes a model run, so the sign-off keeps the
       search behind the bench source, and the loop's thresholds (1.3 to 2 times the design values) cost the
       model 0.05 to 0.5 dB. The quantizer itself is not mended yet.
     - `make model-loop-thresholds` (outside CI) and the pending list
   * - M6
     - The agreement figure fitted a least-squares gain before the RMS, so a model with a1 10 % high or low
       passed at 0.63 %, and OTA1's gain divided by 10 passed at 1.49 %.
     - major
     - x1 is compared without a fitted gain, after a stated offset and time alignment.
     - agreement bench at every corner, and tests in tests/test_agreement.py that replay a recorded tt run, in
       which a1 ± 10 % fails (3.15 and 2.61 %) and the nominal model passes (0.87 %)
   * - M7
     - The DAC error rescaled every draw to exactly three sigma RMS, which made the worst of 20 draws 2.3 dB better
       than draws made at three sigma, and scaled the extraction's systematic unit pattern with the random part.
     - major
     - Each unit at three sigma is its value without mismatch times one plus three times the sample's own
       random error, so the extraction's pattern is kept as it is and nothing is scaled after.
     - model bench (dac_error, 20 samples at tt) and tests in tests/test_model_measure.py
