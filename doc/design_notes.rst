Design notes
============

Each failure met while building Snirot, with its cause and the fix that is now in the design.

Where the figures come from: the notes under "Integrator 1 layout" and those that say "extracted" come from the
extracted integrator 1, the figures under "Block simulations for the model" that name SNDR, DAC error or the
model's overload from the real-number model, and every other figure from the schematic. A figure marked "CI run" is from the run of `.ci/run` on a clean clone of revision 2a23e9e on 2026-12-23,
read from its bench logs. The other figures of failures were read off the bench that the note names (`signoff sim
signoff/snirot.toml BENCH --corner C`) or off a trial deck of the block, as the block stood while it was built on
2026-12-22 and 2026-12-23. Those runs and trial decks were not kept. For a failure that is fixed, such a figure
describes the design before its fix; for an open point it is the last figure seen, and it may predate later
changes to the block.
A figure marked "estimate" is a hand calculation.

Bias
----

Start-up detector left half on at ss
   At ss, -20 C the detector node of the bias start-up sat at 0.35 V once the core conducted, because the
   detector NMOS was too weak against the pull-up. The start-up device was then partly on and moved the bias.
   The detector NMOS was widened to 4/0.5 um and the pull-up lengthened to 20 um, which brings the node to
   within 6 mV of ground at every sign-off corner.

Integrator 1
------------

Boosted switch never turned on at ss
   The kick device charged the floating bottom plate against the release PMOS, so the pass-gate driver stayed
   high. A minimum-size release PMOS and a small capacitor that couples the phi_b edge onto the driver node fixed it.

Bottom plate of the booster stuck at 0.69 V
   A bottom-plate pull-down gated by the driver node stayed on while that node tracked the input, and loaded the
   input. It was removed.

Kick device overstressed at turn-on
   The floating bottom plate dipped below ground while the top plate charged the gate, which put 1.23 to 1.30 V
   across the kick device at ss. A 45 fF capacitor from the bottom plate to ground holds it.

CMFB was positive feedback
   The sense capacitors drove the first-stage load gates directly, and two stages give no common-mode inversion.
   The sense node now feeds a small PMOS pair that compares it with vrefn, and a cascoded 4:1 mirror drives the
   loads. Because the sense node sits at vrefn, its refresh switches are plain NMOS.

CMFB balanced 120 mV off
   The mirror's diode and load ran at different drain voltages and the weak pair starved its tail. A cascoded
   diode branch and a 2/1 um pair fixed it.

Gain of 67 dB at ss
   NMOS output conductance dominated. Cascoded first-stage loads, 2 um PMOS current sources and a 0.5 um cascode
   bring it to 77 dB.

Operating point of the AC benches did not converge
   The DC feedback of the bench also carried the common mode and closed a positive loop through the input-pair
   tail at ss. The bench's DC feedback is differential only.

Stability bench hung under the planted nulling-resistor fault
   With OTA1's nulling resistors left out of the loop, the operating point of the stability bench at tt found a
   singular matrix at the internal nodes of the kit's rppd resistor and MIM capacitor models; gmin and source
   stepping failed and ngspice's transient operating point ran past the bench's 10 minutes, so CI's fault check
   failed on a time-out. The bench now puts a 100 Tohm shunt on every node (rshunt). Dynamic gmin stepping then
   finishes, the faulted copy gives pm_int1 of 36 to 42 degrees at the three corners in about 2 minutes each
   (`signoff sim signoff/snirot.toml stability --corner ss,ff,tt` on the patched copy, 2026-12-23), and the design's
   figures at tt are the same to the fifth digit (the same bench at tt on the design, with and without the shunt).

False gate-to-plate peak of 1.24 to 1.6 V in the settle bench
   uic left the refresh capacitors and top plates floating at the start. The bench now starts from reset initial
   conditions without uic.

Phase margin of 57 degrees in hold at ff
   With a 2 kohm nulling resistor the hold network was short of margin. About 4.2 kohm gives 71 degrees at ff and
   87 MHz at ss, at the cost of a settling error that rose from 0.001 % to 0.028 % at ss.

Whole-circuit run time
   The first whole modulator held about 1100 PSP transistors and took about 19 s of CPU for each clock cycle, of
   which 87 % went into evaluating devices. Integrator 1's sixteen boosted input switches became one booster per
   side (bootgate, scaled by the number of switches it drives) on eight plain NMOS switches, its CMFB got one
   booster per output, and the unit drivers lost one gate each, which took integrator 1 from 409 to 217 MOS.
   The digitizing decks also use trapezoidal integration and reltol 1e-3, which halved the time points.

Whole-circuit run time, digitizing options (open)
   The whole-circuit decks keep trapezoidal integration with reltol 1e-3 and a 1 ns step limit, and a 256-cycle
   run still takes about 38 CPU minutes at tt, against the 15-minute target. Every looser option that cut the
   time points by half ended some run in 'timestep too small' with a step of 1.25e-21 or 6.25e-21 s, at a time
   that moved with every change of options or circuit, so none was safe for nine runs at three corners. The
   options that finished 64 cycles saved a tenth to a fifth and were not run at full length. Because the circuit holds
   XSPICE devices (the DWA's bridges and d_cosim), ngspice cuts trtol from 7 to 1 ("Reducing trtol to 1 for
   xspice 'A' devices"), and about a quarter of the time points are rejected. The runs below were made on
   2026-12-23 at tt with `signoff sim signoff/snirot.toml modulator`, on a machine that carried 8 to 16 runs on 8
   cores, so the CPU seconds compare only with each other. Unless named, they ran revision 71036a9 at vin = 0.3.

   .. list-table::
      :header-rows: 1

      * - Options added to the deck
        - Cycles
        - Result
        - CPU s
        - Accepted / rejected points
        - Newton iterations
      * - none
        - 32
        - done
        - 300
        - 13,169 / 4,179
        - 65,413
      * - chgtol 1e-13, vntol 1e-5, maximum step 5 ns
        - 32
        - done
        - 181
        - 5,018 / 1,613
        - 41,446
      * - chgtol 1e-13, vntol 1e-5
        - 32
        - stopped at 1.565 us
        -
        -
        -
      * - chgtol 1e-13 alone, or with itl4 30 or 100
        - 32
        - stopped at 1.565 us, the same iteration count
        -
        -
        -
      * - xtrtol 7 (trtol left at 7), alone or with a 5 ns step and chgtol
        - 32
        - stopped at 0.68, 2.64 and 0.73 us
        -
        -
        -
      * - KLU, 5 ns step, chgtol 1e-13, vntol 1e-5
        - 32
        - stopped at 2.15 us
        -
        -
        -
      * - chgtol 1e-13 with 1 nF at the reference pins, or with bridge thresholds at 0.4 and 0.6 of vdd
        - 64
        - stopped at 2.40 and 6.11 us
        -
        -
        -
      * - reltol 2e-3
        - 64
        - done
        - 543
        - 21,206 / 6,321
        - 112,811
      * - chgtol 3e-14
        - 64
        - done
        - 522
        - 19,686 / 5,558
        - 109,460
      * - chgtol 1e-13, xmu 0.45
        - 64
        - done
        - 471
        - 14,011 / 3,251
        - 99,627
      * - Gear, chgtol 1e-13
        - 64
        - done
        - 477
        - 17,923 / 4,945
        - 101,490
      * - chgtol 1e-13, xmu 0.45, at tt vin 0.5 and at ss vin -0.5
        - 256
        - stopped at 0.198 and 2.25 us
        -
        -
        -
      * - KLU, 5 ns step, chgtol 1e-13, vntol 1e-5 (revision 206d998)
        - 256
        - done at vin 0.3 (about 19 CPU minutes), stopped at 2.69 us at vin 0.5 and at 0.39 us in the agreement deck
        -
        - 39,468 / 10,528
        - 292,077

   The sign-off options (Gear, reltol 1e-4), which were to be the reference of an accuracy check, did not finish a
   256-cycle run at tt within 110 minutes of wall time (4,197 CPU seconds), so no option passed that check either.
   The pulse clock source and the bench's reference wiring were left as they were. Two circuit levers ran 32
   cycles with chgtol 1e-13 and vntol 1e-5, where the unchanged circuit had stopped: Cint2 and Cx2 as one device a
   side (227 s, 6,952 / 1,532 points) and the latch without its output buffer and dummy (219 s, 6,975 / 1,541).
   Lacking a baseline that finished, neither was adopted. The unit drivers of the two integrators can't be shared,
   because integrator 2's drivers add a phi1d term that integrator 1's lack. The start-up bench did gain: copy A
   ramps in 1 us and the run ends at 6 us, which took it from 25.2 to 8.6 CPU minutes at tt with the same
   ready_us of 1.70 us (the run's own figure).

Whole-circuit run time, XSPICE truncation tolerance
   ngspice sets trtol, the factor on the truncation error, from 7 to 1 in every deck that holds XSPICE
   devices (it prints "Reducing trtol to 1 for xspice 'A' devices"), and the modulator holds three: the
   bridges and the cosimulated DWA. Most time points sit in the first 5 % of each half period, at the clock
   edges and the latch decisions (433 a cycle, about 190 at the rising and 155 at the falling edge, the rest
   at the 1 ns step limit, from the time column of a 32-cycle run). 32-cycle runs at tt, vin = 0.5, on
   2026-12-24 with 3 to 8 other runs on the 8 cores (`ngspice -b` on the deck that `signoff sim` writes,
   `/usr/bin/time`), CPU seconds:

   .. list-table::
      :header-rows: 1

      * - Options of the deck
        - CPU s
        - power_mw
      * - trap, reltol 1e-3 (the decks' options until then)
        - 478
        - 0.58754
      * - the same with KLU and a 5 ns step limit
        - 404
        - 0.58754
      * - Gear, reltol 1e-3
        - 640
        -
      * - KLU, 5 ns, xtrtol 3
        - 316
        - 0.58778
      * - KLU, 5 ns, xtrtol 5
        - 222
        - 0.58794
      * - KLU, 5 ns, xtrtol 7
        - 185
        - 0.58889
      * - KLU, 5 ns, no DWA and no bridges (sel taken from the latches, a probe of what XSPICE costs, not a circuit)
        - 209
        - 0.58540

   xtrtol 7 stopped with 'timestep too small' (steps of 1.25e-21 to 6.25e-21 s, "cause unrecorded") in
   every 256-cycle run at ff that was tried: at vin -0.5, 0 and 0.5 with a 5 ns step limit (at 2.54, 9.86 and
   1.47 us), at the same three with the 1 ns limit (8.89, 16.7 and 13.8 us), at 0.5 with 1.9 ns, and at -0.5
   and 0.5 with 300 ps DAC bridge edges; at tt, vin -0.5, it stopped with 5 ns and finished with 1 ns. The
   stops fall about 2.1 ns after a clock edge, where the cosimulated DWA's outputs change 2 ns after its
   inputs, and the kit's rppd model in OTA1's CMFB resistor reports voltages beyond its range during the
   last steps. Most likely the breakpoints that the cosimulation sets fall within a few rounding steps of an
   accepted time point, and ngspice's XSPICE path has no lower bound on the step that then follows; this was
   read from ngspice's transient loop and the d_cosim code model, not proven. A later stop with xtrtol 3 was traced to a Newton
   failure at a metastable latch decision instead (Sign-off, "Whole-circuit run stopped at ss, vin = -0.5"). A step limit above the 2 ns
   delay also lets d_cosim cut a step short to a breakpoint of its own, so the limit stays at 1 ns.
   The whole-circuit decks now use trapezoidal integration, reltol 1e-3, KLU and xtrtol 3 with the 1 ns
   limit. With those, four 256-cycle runs (ff at vin -0.5, 0 and 0.5, tt at -0.5) ran through, at 3,146 to
   3,306 CPU seconds each with five to eight other runs on the machine, and gave code_error_pct of 0.125,
   0.125, 0.375 and 0.125 % (benches/codes.py on their waveforms).

   The saving with the 1 ns limit was measured on 2026-12-24 at 06:00 UTC on an otherwise idle 8-core machine:
   the deck that `signoff sim` writes for 32 cycles at tt, vin = 0.5, run twice at the same time with `ngspice -b`
   (two OpenMP threads each, the program's default outside the sign-off), once with trapezoidal integration and
   reltol 1e-3 alone and once with KLU and xtrtol 3 added. They took 459.7 and 316.3 CPU seconds (233 and 162 s
   of wall time), a ratio of 0.69, and gave power_mw of 0.58754 and 0.58792. The same deck through `signoff
   sim` (one thread) took 232 CPU seconds, the extraction of integrator 1 included, on a machine where the
   settle bench takes 133 CPU seconds at tt.

   xtrtol 5 was tried next, with the 1 ns limit, on the nine 256-cycle modulator runs of the sign-off (three
   inputs at tt, ss and ff) and the agreement run at tt (2026-12-24 from 06:02 UTC, `signoff sim` on a copy
   with only the option changed). The runs at ff with vin = -0.5 and 0.5 stopped with 'timestep too small'
   (steps of 1.25e-21 s) at 1.223 and 1.272 us, about 2 ns after a falling clock edge, as with xtrtol 7. The
   other eight were stopped by hand at about 6 CPU minutes, so they show nothing either way. xtrtol 3 stays.

   Accuracy of xtrtol 3 against the sign-off options. The modulator bench at tt, vin = 0.5, and the agreement
   bench at tt (both with the extracted integrator 1) ran on 2026-12-24 from 06:02 UTC with the decks' option line taken out, so that the run header's
   Gear and reltol 1e-4 applied (`signoff sim` on a copy, x1 also written out); they took 8,767 and 8,750 CPU
   seconds. Against them stand a modulator run with xtrtol 3 made at the same time (2,342 CPU s) and the
   agreement run of the .ci/run of 0ec0ab5. Codes first differ at cycle 11 and 29, and x1 at the end of each phi2
   before that differs by 0.093 % and 0.009 % of full scale RMS (limit 0.2 %). Power is 0.58791 against 0.58755 mW
   (0.06 %, limit 1 %) and the sine gain 0.99884 against 0.99895 (0.011 %, limit 0.02 %). The mean level over the
   last 200 cycles is 49.625 against 49.750 % of full scale, so dc_code reads 0.375 against 0.25 %: a difference of
   0.125 %, one level in one of the 200 cycles and the resolution of the figure, against the 0.1 % of the check.
   That part of the check is missed, and the decks keep xtrtol 3 anyway, because without it the sign-off does not
   fit CI's time (Sign-off past CI's 120 minutes, below); it stays on the pending list under run_time. The earlier
   options (trapezoidal, reltol 1e-3) were never compared with these references either.

Whole-circuit run time, levers measured on 32 cycles
   32-cycle runs at tt, vin = 0.5, of the deck that `signoff sim` writes (extracted integrator 1, the other blocks
   from their schematics), run with `ngspice -b` on the 8-core machine (2026-12-25 from 08:30 UTC, three to five at once), CPU seconds, with accepted and rejected time points
   and Newton iterations:

   .. list-table::
      :header-rows: 1

      * - Deck
        - CPU s
        - Accepted / rejected
        - Iterations
        - power_mw
      * - as in the .ci/run of 1566ca7
        - 276.7
        - 9,703 / 2,864
        - 50,612
        - 0.64717
      * - cap_cmim without its 55 mohm series resistor (a probe, not the kit's model)
        - 285.0
        - 9,684 / 2,873
        - 50,840
        - 0.64717
      * - Cint2 and Cx2 as one device a side
        - 276.1
        - 9,659 / 2,842
        - 50,525
        - 0.64706
      * - DWA bridge band (0.4 and 0.6 vdd)
        - 281.0
        - 9,701 / 2,870
        - 50,783
        - 0.64716
      * - band, boost generators in fingers of up to 4 um
        - 238.0
        - 9,685 / 2,846
        - 50,771
        - 0.64575
      * - the same with a 2 ns step limit
        - 224.6
        - 8,471 / 2,900
        - 47,653
        - 0.64570
      * - the same with a 3 ns step limit
        - 221.3
        - 8,087 / 2,881
        - 46,561
        - 0.64566

   Only the generators' fingers were taken (Integrator 1 layout, "Boost generators cost a third of the extracted
   transistors"). Each cycle has about 300 accepted points: about 100 in the 4 ns after the rising clock edge,
   about 90 in the 4 ns after the falling one, and one a nanosecond at the step limit in between. A longer step
   limit saves 6 to 7 % and lets d_cosim cut steps to breakpoints of its own (above), so the limit stays at 1 ns.

   The latch bench (schematic) ramps each input by 1 mV a cycle over 84 cycles, where it took 0.5 mV over 168. At
   ss its 40 samples gave a worst offset of 12.94 mV (sample 13) and sigmas of 4.40, 4.14 and 4.36 mV on latches 0, 4 and 7,
   every offset within 0.52 mV of the 0.5 mV bench in the .ci/run of 1566ca7, in 821 CPU s against 1,846
   (`signoff sim signoff/snirot.toml latch --corner ss -j 5`, 2026-12-25 08:36 UTC). The bench still takes half a
   step off each trip point, so an offset is known to within 0.5 mV, against the 40 mV row.

Settling of 0.73 % at ss on the real bias
   The constant-gm bias gives 6.3 uA at ss, so OTA1 ran at 63 % of its design current. The DAC step first drives
   the outputs about 0.59 V the wrong way, the first stage saturates, and the slow slew back through Cc ended in a
   26 % overshoot. Raising the mirror ratios would have cost about 270 uA at tt, over the 240 uA budget. Cutting Cc
   from 0.49 to 0.36 pF gives 0.029 % at ss with no extra current, and the phase margin stays at 69 to 75 degrees.

Start-up figure tripped on the CMFB ripple
   The first start-up bench called an output settled once it stayed within 10 mV of its value at one instant at
   the end of the run. The switched-capacitor CMFB kicks the outputs by more than that every cycle, so every copy
   read as settling only at the end of the run (16 us). The bench now samples each common mode once a cycle late
   in phi1, and a post script finds the first sample after which all stay within 10 mV of the last one.

Whole transient run twice
   With measure cards in the netlist and a run command in its control block, ngspice in batch mode ran the
   256-cycle transient a second time after the measures, which doubled the modulator deck's time. Its power
   measures moved into the control block.

Time step too small in the start-up bench at ss
   Trapezoidal integration with reltol 1e-3, tried to shorten the start-up bench, stopped at 7 us at ss with
   'timestep too small' at vrefp. The bench runs with the sign-off options (Gear, reltol 1e-4), which converge
   at every corner.

Modulator figures not measured
   The modulator bench's entry in the sign-off configuration had no post script, so its waveforms were written
   but code_error_pct was never printed. The entry now runs benches/codes.py after each run.

Whole-circuit operating point did not converge
   Gmin and source stepping both failed on the whole modulator. The modulator decks ramp the supply in 200 ns and
   start from all nodes at 0 V (uic), which is also a power-on run.

Open points of integrator 1
   The output common mode sat 20 to 55 mV above 0.6 V at ss in the settle runs of 2026-12-22, from the CMFB
   amplifier's offset and the refresh charge. The summing-node common mode has no DC path and is held only by the
   refresh of the sampling capacitors each cycle. On the real bias the GBW is 67.6 MHz at ss (stability bench, CI
   run), below the 80 MHz design target, while settling still meets its row (0.029 % at ss, CI run). The DC gain at
   ff is 61.6 dB (stability bench, CI run), because the bias gives 14.9 uA there, and the gain window target of
   72 dB at 0.15 V per side is missed at ff, which the model will have to carry.
   The vcm port of OTA1 is not used inside it.

Integrator 1 layout
-------------------

First extraction settled at 0.043 % at tt
   Long parallel M3 tracks and neighbouring spines coupled the differential nets (sump to sumn 42 fF, gatep to
   gaten 81 fF, x1n to phi1 49 fF), and OTA1's first-stage nets ran out through the spine region. Removing groups of
   extracted capacitors showed that OTA1's internal capacitance to ground mattered most. OTA1 was laid out again by
   signal path, with sensitive nets one empty track and spine apart, which gave 0.0026 % at tt.

Extracted settling of 0.105 % at ss
   The wiring loads the outputs (134 to 154 fF) and the summing nodes (106 to 111 fF). Trials on the extracted
   netlist at ss gave 0.034 % with a 1.25 times stronger second stage, 0.045 % with 16 % less Cc and 0.013 % with a
   1.25 times larger tail. OTA1 now has a 50 uA tail and 2.5 um loads, which keep the 5:1 mirror balanced, and
   settles to 0.031 % at ss (integrator 1 sign-off, extracted, 2026-12-23). The costs on the schematic are a
   common-mode margin of 53 to 58 degrees (was 61 to 64) and an overshoot that lifts the error at tt to 0.009 %.

Extracted settling rings after 40 ns
   At the crossings with ss transistors the error at 40 ns is 0.083 to 0.097 %. A waveform of the same deck at ss,
   85 C, 1.08 V shows a ring that is still +-0.06 % after 40 ns, and at the ss corner itself the error is 0.024 %
   at 40 ns but 0.057 % at 42 to 45 ns (settle deck with its step written out, 2026-12-23). The deck reads one
   instant, so the ss corner passes near a zero of the ring.

   The ring is in OTA1's common mode, not in its differential loop. Copies of the settle decks that `signoff sim`
   wrote, run with `ngspice -b` and their waveforms written out (extracted integrator 1, sign-off options,
   2026-12-24), reproduce the sign-off readings (0.0859 % at ss, 85 C, 1.08 V and 0.0169 % at ss) and show the
   DAC step pulling the output common mode down by 175 mV (ss, 85 C, 1.08 V) and 222 mV (ss) within 11 ns. It
   overshoots by 63 and 160 mV and is still +-7.7 and +-33 mV from 40 to 80 ns, ringing at about 24 MHz. With the
   outputs split by the step (about 0.41 and 0.75 V at 40 ns), that common mode turns into +-0.05 % of
   differential error. The references, vcm and the bias stay within 0.2 mV. An ideal common-mode clamp on x1, a
   probe and not a circuit, gives 0.0017 and 0.0013 % at 40 ns. The common-mode margin at ss, 85 C, 1.08 V is
   55.2 degrees on the schematic but 42.7 degrees with the extraction's wiring lumped into OTA1 in a copy of the
   stability deck. Most of the loss is the 48 fF on mirrortop, the CMFB mirror's diode node, which runs from the
   bias row to the loads in the middle of the core row; without it the margin is 55.6 degrees.

   Three changes were tried on the extracted netlist, none drawn yet (settle and stability deck copies, 2026-12-24).

   .. list-table::
      :header-rows: 1

      * - Change
        - ss 85 C 1.08 V
        - ss
        - ss -20 C 1.32 V
        - ss, bcs passives
        - tt
      * - none
        - 0.0859 %
        - 0.0169 %
        - 0.0980 %
        - 0.0816 %
        - 0.0086 %
      * - CMFB amplifier doubled (20 uA tail, pair, cascode and diode twice as wide)
        - 0.0176 %
        - 0.0417 %
        - 0.0081 %
        - 0.0071 %
        - 0.0026 %
      * - CMFB tail, cascode and diode doubled, pair kept
        - 0.0137 %
        - 0.0212 %
        -
        -
        -
      * - mirrortop wiring cut to 8 fF
        - 0.0244 %
        - 0.0608 %
        -
        -
        -

   The doubled amplifier raises the common-mode margin at ss, 85 C, 1.08 V to 67.4 degrees on the schematic and
   59.9 degrees with the lumped wiring, for 10 uA more, but lowers the output common mode by 14 to 24 mV, and at ss
   the 40 ns reading still sits on the large-signal recovery of the common mode (0.0081 % at 42 ns). Keeping the
   pair moves the common mode down by 70 mV, which rules it out.

   The doubled amplifier is now drawn (cells/ota1.spice, layout/integrator1.py), with mirrortop left on its route.
   Integrator 1's own sign-off on the new layout (`signoff run signoff/integrator1.toml`, 2026-12-24 22:55 UTC,
   extracted) gave 0.0037, 0.0490 and 0.0014 % at tt, ss and ff, and the three crossings with ss transistors gave
   0.0182, 0.0075 and 0.0078 % (`signoff sim crossings/crossings.toml settle`, same hour, extracted integrator 1).
   The ring is gone from the written-out step at ss (it was +-0.065 % from 42 to 45 ns), but the ss corner now
   reads 0.049 % because the differential step itself is slow there (next note).

Extracted settling of 0.049 % at ss after the CMFB mend
   With the ring gone, the written-out step at ss (-20 C, 1.08 V, extracted) slews until about 30 ns after the
   step, overshoots to 0.43 % at 34 ns and falls with a time constant of about 2.5 ns to 0.049 % at 40 ns. The
   rise of the outputs after the DAC step is bounded by the second stage's 80 uA PMOS sources. Copies of that
   settle deck with devices added in parallel in the extracted netlist (`ngspice -b`, 2026-12-24 23:00 UTC) gave:

   .. list-table::
      :header-rows: 1

      * - Change at ss
        - Error at 40 ns
      * - none
        - 0.0490 %
      * - second-stage sources 1.25 times wider (100 uA a side)
        - 0.0078 %
      * - tail 1.2 times wider (60 uA)
        - 0.0321 %
      * - both
        - 0.0005 %

   The second stage now runs at 100 uA a side (80 um sources in ten fingers), for 40 uA more. On the new layout
   integrator 1's sign-off gave 0.0020, 0.0078 and 0.0008 % at tt, ss and ff (`signoff run
   signoff/integrator1.toml`, 2026-12-24 23:06 UTC, extracted), and the six crossings 0.00006 to 0.0096 %
   (`signoff sim crossings/crossings.toml settle`, same hour). The stability bench on the schematic (`signoff sim
   signoff/snirot.toml stability --corner tt,ss,ff`, 23:07 UTC) gave pm_int1 of 72.0 to 78.9 degrees, cm_pm_int1
   of 69.0 to 69.2 degrees (it was 53.3 to 58.3), OTA1's GBW of 80.7 MHz at ss (design target 80 MHz) and its DC
   gain of 62.6 dB at ff (it was 60.4). pm_int2 at ff fell from 58.5 to 56.6 degrees: a run with only OTA2's
   change of the same day (Integrator 2, "Sense capacitor returned to vrefn") gave 58.5 there, so the drop comes with OTA1's stronger output stage,
   which drives integrator 2's sampling network. The mends cost OTA1 50 uA in all (10 in the CMFB amplifier, 40 in
   the second stage).

Settling row judged on the schematic
   A row of the drawn block is judged on the layout only if every cell of its bench is drawn, and the settling
   testbench holds the bias block and the boosted switch of integrator 2's load. Both are drawn too
   (layout/bench_cells.py) and have layouts in integrator 1's own configuration only.

Unequal plate coupling in the DAC array
   A continuous TopMetal1 strip over the plate tabs gave 1.0 to 1.6 fF of plate-to-top-plate coupling between
   units. Narrow bridges clear of the tabs and a stub under the first row bring it to 0.9 to 1.3 fF.

DRC while drawing
   Lone 0.29 um Metal1 via pads were under the minimum area, neighbouring standard cells broke the NWell spacing,
   8 um PMOS fingers needed a second tie (LU.a), the ntap PCell's nBuLay broke NBL.b, centres fell off the 5 nm
   grid, and the small MIMs' own TopMetal1 plate was under the minimum width. Each was fixed in the script.
   A device whose far end lies more than 12 um from the outer edge of its tie gets a second tie there, NMOS (LU.b)
   as well as PMOS (LU.a). The kit's main deck marks an N+ active shape only when no part of it comes within 20 um
   of a tie, so tests/test_latchup.py measures every part of each drawn cell's N+ active area; the kit's second
   deck already measures P+ active (LU.a) part by part.

Coupling of the summing nodes and top plates
   `make layout-coupling` extracts integrator 1 and prints the capacitance from each summing node and top plate to
   the switching nets of the extraction. On the layout of revision e2b7c1a (2026-12-24) it gave, in fF, and on the
   layout with OTA1's wider CMFB amplifier and second stage it gave the same to the last digit (23:20 UTC that day):

   .. list-table::
      :header-rows: 1

      * - Switching nets
        - sump
        - sumn
        - topp
        - topn
      * - phases
        - 0.44
        - 0.62
        - 0.87
        - 0.68
      * - sel lines, reference-switch gates, driver inner nodes
        - 0
        - 0
        - 0
        - 0
      * - input boosted gates
        - 0
        - 1.83 (gatep)
        - 0.11
        - 0.11
      * - CMFB boosted gates
        - 0
        - 0
        - 0
        - 0
      * - unit plates, all eight of a side
        - 0
        - 0
        - 8.66
        - 8.82
      * - boost generator nodes
        - 0
        - 0.01
        - 0
        - 0

   Each plate couples 0.9 to 1.3 fF to its own top plate. Nothing is shielded by grounded metal; the separation is
   spacing, and the reference-switch gate lines stay in the bottom row. The 1.83 fF from gatep to sumn is a
   signal-dependent charge on one side that the layout should lose. It returns within each cycle, because the
   summing node never floats, so it moves no charge into Cint1 over a cycle.

Offset of -0.44 mV a cycle from the P booster
   On the layout before the top-plate mend the top plate topn coupled 2.47 fF to the bottom plate of the P side's
   booster (xbootp_bottom) and 0.54 fF to its top node, 3.42 fF to booster nodes in all against none on topp,
   and 0.39 fF to the boosted gates against 0.11 fF. The topn track ran under the P booster in the switch row, and
   the booster's drops to its deeper tracks crossed it. The booster's bottom plate falls from the input level to
   0 V as phi1d falls, while topn floats between phi1 and phi2, so each cycle left about 1.5 fC more on topn than
   on topp. Through Cint1 that is an offset step of x1 of about -0.4 mV a cycle, -1.7 mV referred to the input.
   A block deck showed it: integrator 1 with the settle deck's supplies, integrator 2 load and bias, the input at
   zero through 300 ohm and four units selected, so that the ideal step is zero, run for ten cycles at tt on the
   netlist that `signoff sim` writes for the agreement bench (2026-12-24, 40 to 110 CPU s a run). x1 stepped by
   -0.44 mV a cycle after the start-up on the extraction, with ideal phases and with the clock block alike, and by
   less than 0.001 mV on the schematic. The script now gives topp and topn the deepest lanes of the switch row,
   below every other track, so that no drop crosses them, and the risers from the array reach them from below.
   The same deck then gave +0.008 mV a cycle with ideal phases and +0.010 mV with the clock block. DRC and LVS
   stay clean (`signoff run signoff/integrator1.toml --only drc,lvs`), and the settle bench on the extraction
   gave 0.0309 % at ss (`signoff sim signoff/integrator1.toml settle --corner ss`), against 0.031 % before.
   In the first cycle the step is still -1.1 to -1.3 mV, and it falls by about half each cycle, on the extraction
   only. Most likely this is OTA1's common mode settling from the deck's start at zero, not proven; it is over
   by the eighth cycle, before the cycles that a bench judges.

Boost generators cost a third of the extracted transistors
   The boost generators were drawn one finger a switch (eight 0.5 um fingers for eight switches), and the
   extraction gives every finger a transistor of its own, so the extracted integrator 1 held 398 transistors
   against 217 distinct devices, and each of them is evaluated at every Newton iteration of a whole-circuit run.
   A probe netlist with the parallel fingers merged (m= on one of each set, which leaves the circuit as it was:
   power 0.647234 against 0.64716 mW) took a 32-cycle modulator run at tt, vin = 0.5, from 276.7 to 228.4 CPU s
   (`ngspice -b` on the deck that `signoff sim` writes, five runs at once on the 8-core machine, 2026-12-25 08:30
   UTC). The generators are now drawn in fingers of up to 4 um (one finger for 4 um, two for the 8 um PMOS), and
   bootgate8 and bootgate2 say the same, so the extraction holds 256 transistors. LVS and DRC stay clean
   (`signoff run signoff/integrator1.toml --only drc,lvs`), the settle bench on the extraction gives 0.00777 % at ss
   against 0.00783 % in the .ci/run of 1566ca7 (`signoff sim signoff/integrator1.toml settle --corner ss`), the
   boosted gate lines carry 12 to 15 fF less wiring (67.3 and 79.3 fF), and the top plates' and summing nodes'
   coupling to the generators is unchanged. The same 32-cycle run, with the DWA bridge band in both decks (Sign-off,
   "Whole-circuit run stopped at tt, vin = 0.5"),
   took 238.0 against 281.0 CPU s, 15 % less, with power 0.64575 against 0.64716 mW (three and five runs at once,
   2026-12-25 08:30 and 08:42 UTC).

Integrator 2
------------

CMFB of the wrong sign
   With a PMOS input pair and an NMOS second-stage driver, a CMFB into the first-stage NMOS load gates makes the
   common-mode loop positive. OTA2's CMFB drives the second-stage PMOS sources.

Positive loop through the input common mode
   With a high-impedance first-stage common mode, the tail's output conductance gave an input-to-output
   common-mode gain of +8.5, which closed a positive loop of gain 4 to 7 through Cint. The first-stage loads act as
   diodes for the common mode only, through two long triode sense devices, which gives 64 to 77 degrees of
   common-mode margin.

Stability bench without an operating point
   The switched nodes of the integrator float in DC, and at ss the hold network hung in gmin stepping. The bench
   holds them with 1 GH inductors at the levels that switching sets, and holds each closed boost capacitor charged
   with a source.

One booster drawing charge from one side
   Joining the Cx2 bottom plates through one boosted switch drew 30 to 40 fC from one plate every cycle, a
   differential error. Two boosted switches meet in a common node, so the charge is equal on both plates.

Output common mode 16 to 34 mV off
   The drivers were sized by gm/ID alone, so the CMFB had to shift the source gates. The driver width was set so
   that it takes its 30 uA at the first stage's level, which leaves -9 to +14 mV.

Latch load underestimated
   A deciding StrongARM input is 64 to 75 fF, not 30 fF, which puts about 0.6 pF on each output in hold and took
   the hold margin to 54 degrees. A nulling resistor of about 18 kohm restores 60 to 63 degrees.

CMFB switched at the mirror level
   OTA2's common plates sat at the mirror level (0.55 to 0.93 V) on transmission gates, where neither device
   conducts at 1.08 V, slow and cold. The sense node now sits at vrefn on single NMOS switches, the outputs join
   the refresh capacitors through boosted switches, and a small PMOS pair against vrefn drives the output sources
   through a cascoded 4:1 sink. cm_pm_int2 is 62 to 72 degrees at tt, ss and ff and 63 to 70 degrees at the four
   supply and temperature crossings (stability bench, schematic, 2026-12-23).

CMFB pair at the end of its range
   With a third of the source current steered, the sense node sat 20 to 63 mV above vrefn and the output common
   mode at 0.61 to 0.67 V, because the drivers' current moves from 0.8 to 1.1 times the mirror's over the corners.
   Every source is now steered, which keeps the pair near balance (output common mode 0.594 to 0.619 V over the
   corners and crossings run, startup bench).

Replica bias of the sources
   A narrow replica of the drivers on the first stage's level took 1/14 to 1/9 of their current over the corners
   and tracked worse than the mirror. It was dropped.

CMFB mirror gain of 2.6 instead of 2
   The diode and the sink had different finger widths and sat at 0.33 and 0.73 V of drain voltage. The sink now has
   fingers of the diode's width, L = 2 um and a cascode, which holds the 4:1 mirror's gain at 3.5 to 4.4.

Common-mode margin of 15 to 21 degrees
   With every source steered and 39 fF sense capacitors, the common-mode crossover sat at 18 MHz, near the pole of
   the heavily loaded source gates. Sense capacitors of 20 fF over 200 fF to ground give 62 to 72 degrees.

Stability bench without an operating point after the CMFB change
   Gmin and source stepping failed at tt and ss, because the bench's summing nodes followed the outputs' common
   mode, which closed a positive loop through the input pair while gmin swamped the CMFB's sub-uA branches. The
   summing nodes now follow only the outputs' difference, and dynamic gmin stepping finishes at every corner and
   crossing. An echo of $& variables built from a loop name voided a run, so plain vectors are echoed.

Integrator 2 steps about 1.2 % small (open)
   OTA2's DC gain is 49.6 to 53.7 dB over the corners (stability bench, CI run). In a step deck of integrator 2
   on 2026-12-22 (not kept) each step came out 1.1 to 1.3 % small, with a leak of about 0.9 % a cycle.
   The design target of 46 dB is met and integrator 1 shapes these errors, but a cascoded second stage
   like OTA1's would bring them under 1 %.

Sense capacitor returned to vrefn
   OTA2's CMFB divides the outputs onto its sense node with 20 fF a side over 200 fF, and the 200 fF returned to
   vss while the pair compares the sense node with vrefn. A bounce of vss against vrefn therefore moved x2's
   common mode, and with it the end comparators' thresholds (Design review, C4). The 200 fF now returns to
   vrefn. In the benches vss and the reference sources share ground, so the change shows only through the
   reference's load: a stability run at ff with this change alone (`signoff sim signoff/snirot.toml stability`,
   2026-12-24 23:12 UTC, schematic) gave pm_int2 of 58.5 and cm_pm_int2 of 62.3 degrees, as before.

Quantizer
---------

Latch hysteresis of 14 mV
   The set-reset NAND gates loaded the two StrongARM outputs differently depending on the stored state. Each
   output now drives an inverter ahead of a NOR set-reset latch, so both nodes see the same load every cycle.

Offset of 17 mV on the end latches
   With switch-sized tails each source node followed its own pair's common mode (0.45 V against 0.75 V), so the two
   pairs kicked unequally. Long, narrow tails (0.3/2 um) limit the current and make the swing nearly independent of
   common mode, which brings the systematic offset to about 2 mV with a decision time of 4.3 ns at ss.

Time step too small at the end of the ladder
   Three of 40 mismatch runs at ff stopped at the first ladder tap. Small MIM capacitors on taps 1 and 31 fixed it.

Kickback across the shared x2 (open)
   With all eight latches on one x2, the latches far from their threshold decide first and their input devices kick
   x2 while an end latch is still deciding. At tt the threshold of latch 7 moved by about 30 mV with 1 kohm and
   0.5 pF at x2, and the other way with 200 ohm and 2 pF. The loop shapes such threshold errors, but they are
   distortion on x2 (see the review's R5), so the quantizer needs isolation or a small preamplifier before the
   model's SNDR can be trusted.

x2 above the supply after each decision (open)
   In a 24-cycle modulator run at ss with vin = 0.7 (`signoff sim signoff/snirot.toml modulator --corner ss --at
   vin=0.7 --at cycles=24`, x1 and x2 extracted integrator 1, 2026-12-23), x2p rose from 0.69 to 1.19 V (1.10 times
   the 1.08 V supply) within 0.8 ns and fell back within 2 ns. The jump starts as phi1 falls, 1.8 ns before phi2
   rises, so it is the latches' reset and not integrator 2's phase. When the reset devices pull dl and dr back to
   the supply, the source nodes of the input pairs follow, and each 7 um^2 input device returns its channel and
   Cgs charge to x2. With eight latches on one x2 and most of them on one side at this input, the kick is
   differential and larger than OTA2 can absorb in a nanosecond. x1 stayed within 0.76 V. The modulator bench
   prints x1_peak_ratio and x2_peak_ratio (highest output of either side over the supply after the warm-up). The
   row of at most 1.1 waits for the quantizer's isolation or preamplifier, the same mend as the kickback above.

Random offset above its design target (open)
   Over the 40 samples at ss of the CI run's latch bench the offset sigma is 4.1 mV on latch 4 and 4.5 and 4.3 mV
   on latches 0 and 7, against the 3 mV design target; the worst offset is 12.5 mV. In a trial on 2026-12-22,
   doubling the input devices gave only 2.9 mV on latch 4 and 3.5 to 4 mV on the end latches, so the regenerative
   pair contributes too. The 40 mV row is met with a wide margin.

Clock
-----

DWA clock ahead of phi2d
   dwa_clk was buffered in parallel from an internal node and rose 0.15 ns before the heavily loaded phi2d fell.
   It is now an inverter on the phi2d output, and phi2's gate waits for the phi1d output, so no edge runs in
   parallel. phi1's gate takes dwa_clk itself, which gives the DWA margin.

Gap of 0.69 ns at ff
   One delay cell was too short. One delay cell in each gate's feedback path sets the gap. The delayed phases
   took two delay cells in series, until the crossings showed that no gate chain fits their window (below).

Delayed phases outside 0.5 to 1 ns at the crossings
   With two delay cells the delay of phi1d and phi2d ran from 0.51 ns (ff, -20 C, 1.32 V) to 1.13 ns (ss, 85 C,
   1.08 V) on the clock bench, a spread of 2.2 against a window of 2. Each delay is now an inverter driving an
   rppd of 23/0.5 um into a 25 um² MIM capacitor, received by a 16x inverter, and a buffer ahead of the phase
   drivers cancels the gates around the RC, so the delay follows the passives. It spans 0.58 to 0.91 ns over the
   three corners and six crossings (clock bench, schematic, 2026-12-23).

Slow receiver on the RC ramp
   A 1x inverter behind the RC switched late on its slow ramp at low supply and cold, and gave 0.71 to 1.30 ns.
   A 16x receiver follows the ramp closely, at about 7 uA more supply current at tt (clock bench, 109 uA).

Crossover current of the delayed-phase receivers
   The 16x receiver on each RC ramp was expected to draw 1 to 2 mA of through current while the latches
   regenerate. Measured on a copy of the clock bench deck with a 0 V source in the supply pin of each receiver, a
   10 ps step limit and two latches on phi1 on a supply of their own (schematic, 2026-12-24, tt, ss, ff and the six
   crossings), it is smaller and earlier. After phi1 rises, the phi1d receiver draws a peak of 0.19 mA at tt, 0.50
   mA at ff, -20 C, 1.32 V and 0.68 mA at ff, and only 0.01 mA at ss, where the two thresholds add up to almost the
   supply. The peak comes 0.0 to 0.49 ns after the edge, is 0.44 to 0.72 ns wide at half height, carries 5 to 450
   fC and is over within 0.91 ns. The phase drivers draw 2.7 to 7.0 mA at the same edge. The latches first
   separate by 10 mV 1.0 to 2.3 ns after phi1 with a 30 mV input and 1.9 to 3.9 ns with 1 mV, so the spike falls in
   their input phase, before regeneration. The phi2d receiver switches 1.0 to 2.2 ns before phi1 rises, while the
   latches are held in reset. The bench supply is ideal, so coupling through a real supply was not simulated.

   An 8x receiver with a 6 x 6.5 um MIM halves the spike (0.32 mA at ff) and meets every clock row at the nine
   corners, but leaves 53 ps to the 1 ns delay limit at ss against 94 ps now, and a 4x receiver with a 6.5 x 6.5 um
   MIM leaves only 38 ps at each end of the window. Neither was adopted, because the spike already ends before
   the latches regenerate.

Operating point of the clock block at -20 C
   At ss, -20 C the two phase gates and the delayed phases formed a latch while ck and ckb sat near mid-supply
   during gmin stepping, and the operating point failed. A nodeset on the phi2 gate output (clk low) lets dynamic
   gmin stepping finish.

Clock current above its budget (open)
   The clock bench draws 109 uA at tt (94 to 136 uA over the corners, schematic, 2026-12-23), against the design
   target of 50 uA for clock and drivers. Most of it charges the estimated phase loads of 7.55 pF. The power row
   has room for it.

DWA logic and its library
-------------------------

Library named ".so"
   vlnggen takes the library's name from the first source that ends in .v, so with only .sv sources it wrote a
   hidden ".so". The build links rtl/dwa_cosim.sv as dwa_cosim.v in the build folder and passes it first.

Lower-cased library path
   ngspice lowers the case of a deck outside quotes, so an unquoted d_cosim path in a folder with capitals was
   not found. The path is kept in double quotes.

Unknown values read as data
   The testbench read vectors with %h, which accepts z, so a garbled vector file showed only as mismatches. The
   bench now stops on any x or z in a vector or a short line, and its runner checks the vector count.

Older Icarus
   Icarus 12 has no break statement and rejects a constant seed in $urandom. The vector loop is a while on the
   $fscanf result, and the random stream uses $random with a seed variable.

Block simulations for the model
-------------------------------

The real-number model takes its parameters from short decks that benches/model_params.py runs at each corner and
mismatch sample, one at a time, on the sign-off's models and netlist (integrator 1 extracted, the rest
schematic). The gain decks hold each OTA in its integrator at DC: the summing nodes follow the output through an
ideal unity feedback plus a swept drive, and the CMFB sense node is driven with its switched-capacitor steady
state, vrefn plus the output common mode less vcm, because a clocked refresh has no DC level. A 1 Hz AC run at
each of 17 output levels from -0.6 to 0.6 V gives the incremental gain there. The capacitor deck holds every plate
with a source and drives the summing side of each integrator, so the current into each plate is that unit's
charge per volt, extracted coupling included. It runs twice in one deck, at the sample and again with the kit's
cap_cmim mismatch switched off, and the second pass gives the units without mismatch for the DAC error. The noise decks hold each integrator in its
sampling and its integrating phase, each copy on a bias block of its own, and observe the voltage across the
sampling units in both. The white part is integrated from 1 MHz to 20 GHz, and the flicker sources are summed
over the band (625 Hz to 80 kHz) and given to the model as a 1/f sequence. ngspice has no periodic noise
analysis, so every noise figure is an estimate from .noise. The settling error is the settle testbench's own,
with its largest time step set to 250 ps instead of the 20 ps print step, which cut it from 161 to 35 CPU s at
tt and moved error_pct from 0.0094 % to 0.0091 %. In the sign-off the thresholds come from the quantizer on one
x2 behind 1 kohm and 0.5 pF a side, bisected in seven steps of one clock per latch from ±48 mV around each design
value. The same search with integrator 2 in the loop's phases driving the latches runs outside CI (`make
model-loop-thresholds`), because it costs about 14 CPU minutes a run ("Model thresholds without the loop's
kickback" below).

Two runs at tt without mismatch (2026-12-23, before the noise referral and bias below were mended) took 102 and
123 CPU s on a shared machine and gave the same figures:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - OTA1 gain at 0, ±0.3, ±0.6 V differential
     - 6360, 4210, 1330 (76, 72, 62 dB)
   * - OTA2 gain at 0, ±0.3, ±0.6 V differential
     - 397, 385, 344 (52, 52, 51 dB)
   * - Cint1, unit of integrator 1
     - 4.05 pF, 126.0 to 126.4 fF
   * - Cint2, Cx2, Cd2
     - 397, 794, 397 fF
   * - settling error of integrator 1
     - 9.1e-5
   * - noise per sample, input-referred (integrator 2 referred to x1)
     - 291 uV and 283 uV
   * - thresholds against design
     - ±46.4, ±140.6 (-139.9), ±235.6, ±334.4 mV against ±43.75, ±131.25, ±218.75, ±306.25 mV

The thresholds spread outwards by about 4 mV for every latch that decides the other way, which is the kickback
across the shared x2 noted under Quantizer. The integrating-phase noise of integrator 1 alone refers to 277 uV at
the input, well above the design target, and has not been split into OTA, switch and flicker parts yet.

Singular operating points and a stopped threshold deck under mismatch
   In a run of the model bench over 20 mismatch samples at tt (`signoff sim signoff/snirot.toml model --corner tt`,
   2026-12-23), six samples stopped in the OTA1 gain deck with a singular matrix at the nulling-resistor node of the
   extracted OTA1, as the stability bench once did. With a 100 Tohm shunt on every node of the AC decks, two
   samples still stopped on a singular matrix at a ladder resistor's internal node in the first threshold deck, and
   one stopped with 'timestep too small' in another, which then ran on trapezoidal integration and reltol 1e-3.
   The threshold decks now keep the sign-off options (Gear, reltol 1e-4) and the same shunt. Both stopped decks
   then ran through (10.7 and 11.8 CPU s each, against 7 to 8 before).

SNDR of 79.6 dB at tt (open)
   The noise figures of this note were taken across Cint1 with both held copies on one bias output, which
   was mended later ("Model figures made right" below).
   The model gives 79.6 dB at tt without mismatch and 78.5 to 79.5 dB over samples 1 to 3 (the run above), against
   80 dB. With the nominal parameters of that run the model gives 92.3 dB without noise and 91.2 dB without
   integrator 1's noise alone (benches/model.py --params on edited copies), so integrator 1's noise sets the
   figure. Integrator 1's noise is 291 uV a sample referred to the input, of which 277 uV is the
   noise held on Cint1 at the end of phi2 (69 uV across Cint1, referred through Cint1/Cs1 = 4). Integrating the
   .noise output from 1 MHz rather than 1 kHz changed it by less than 2 %, so it is wideband noise of the
   two-stage OTA, not flicker noise. Its size follows kT/Cc of the 0.36 pF Miller capacitors rather than kT/C of
   the 4 pF integrating capacitor. The design target of 12 uV in band for OTA1 assumed the latter. A larger Miller
   capacitor or more current in the second stage is the fix, and both cost settling time, which already misses at
   the crossings with ss transistors. Not mended.

   Three attempts on OTA1 were run on 2026-12-24 (09:00 UTC) on copies of the schematic. The model bench's gain
   and noise decks and the settle bench name the extracted OTA1's nets (xota_cmfb), so for these runs the names
   were changed to the schematic's in the copies; the noise deck of integrator 1 ran at tt, the settle bench at ss
   and the stability bench at tt (`signoff sim --schematic`). The SNDR is the model's at tt (benches/model.py
   --params) on the parameters of the .ci/run of 0ec0ab5 with integrator 1's noise scaled by the schematic
   ratio of the integrating-phase noise to the unchanged OTA1's.

   .. list-table::
      :header-rows: 1

      * - OTA1
        - noise across Cint1, schematic
        - model SNDR at tt
        - settling error at ss, schematic
        - GBW, pm_int1, cm_pm_int1 at tt
      * - unchanged (Cc 0.36 pF, 50 uA tail)
        - 67.0 uV
        - 79.57 dB
        - 0.0093 %
        - 103 MHz, 72.0, 54.2 deg
      * - 1: Cc 0.72 pF, tail, input pair and first-stage loads doubled (100 uA)
        - 60.7 uV
        - 80.37 dB
        - 3.03 %
        - 148 MHz, 80.6, 46.9 deg
      * - 2: Cc 0.54 pF, tail, input pair and loads 1.5 times
        - 62.4 uV
        - 80.25 dB
        - 0.71 %
        - 121 MHz, 79.1, 50.2 deg
      * - 3: Cc 0.72 pF alone
        - 56.5 uV
        - 80.75 dB
        - 2.15 %
        - 71 MHz, 93.6, 76.8 deg

   Doubling Cc took the integrating-phase noise down by 16 % at most, not by the 29 % of kT/Cc, so the noise is
   not set by Cc alone; each change gained under 1.2 dB at tt, far less than the 3.7 dB that the worst sample at
   ff lacks, and each broke settling at ss, where the step slews through the larger Cc. None was adopted. The
   next candidates are the noise of the first-stage loads and cascodes, which the .noise output has not yet been
   split into, and a larger Cs1 with Cint1, which costs area and settling.

Model and settle decks run only on the extraction
   The model bench's gain and noise decks and the settle bench set and probe OTA1's inner nets by the names that
   the extraction gives them (xota_cmfb, xota_gatep), so with `signoff sim --schematic` the settle bench stops on
   an .ic line and the gain deck sees no output swing. For the OTA1 attempts above the names were changed to the
   schematic's (xota.cmfb) in copies. Not mended in the benches, since the sign-off simulates the extraction.

Model integrators ran away in overload
   With an input above full scale the model's integrators had no limit and reached hundreds of volts. Each
   integrator's output is now held within the range of its measured gain curve (±0.6 V differential), which stands
   in for the OTA's swing.

Model figures made right
~~~~~~~~~~~~~~~~~~~~~~~~

A review of the model's figures (Design review, "Review of the model's figures") found integrator 1's noise
figure wrong in three places and short of its flicker term, the thresholds measured without the loop's load,
and the agreement and DAC error figures easier to pass than they should be. The notes below hold the fixes
and their runs.

Integrator 1's noise in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model takes integrator 1's noise from .noise of its two held networks (benches/model_params.py,
noise_deck). ngspice has no periodic noise analysis, so every figure below is an estimate from .noise. Both
networks are now observed across the units (plate minus top plate, the mean of the eight units of a side),
because the charge that a network leaves on the units at the end of its phase is what the next cycle keeps.
Its spectrum is read with every elementary source (``noise ... 1``), and the sum of the sources is checked
against onoise_spectrum at every point and against ngspice's own onoise_total. The white part that each
sample catches is integrated from 1 MHz to 20 GHz, with the white level at 1 MHz carried down to 0 Hz. The
flicker sources are summed over the band (625 Hz to 80 kHz) and go to the model as int1.flicker_v, which the
model applies as a seeded 1/f sequence apart from the white samples. The figures of integrator 1 below come
from the extracted layout through ``signoff sim signoff/snirot.toml model --corner tt --samples 0 -j 1``
(and ``--corner ff``) on 2026-12-25, nominal, seed 1 (the seed of the run's header, and benches/model.py
--params with seed 1 gives the same SNDR on the same parameters). The
runs before the change were made at 16:36 UTC on 853d59f, and the runs after it at 16:58 UTC on the
working tree that became 59f7633.

Phi2 noise referred across the integrating capacitor
   The deck took the voltage across Cint1 and scaled it by Cint1/Cs1. In phi2 the summing node is isolated,
   so for the noise Cint1 (vsum - vout) + Cp vsum = -Cs1 vsum, and the charge that stays is Cs1 times the
   voltage across the units. The old figure was (1 + Cp/Cs1) times that, where Cp is the summing node's own
   and OTA1's input capacitance. The deck now observes the units in the integrating network as it already
   did in the sampling network and refers that voltage as it is. On the extraction, with both decks on
   their own bias and the white part taken from 1 MHz, the old observation gives 290.3 uV at tt and 345.8 uV
   at ff against 219.0 and 251.8 uV across the units, 1.33 and 1.37 times too high. Those two figures come
   from the new deck with the integrating observation put back across Cint1 (ngspice on that deck in a
   scratch folder, with the header and cells of the runs after the change, 2026-12-25 17:20 UTC, 7.4 CPU s
   at tt). The tests evaluate the deck's expression on the node voltages that the charge balance gives for
   1 mV on the summing node with Cp = 345 fF, so a factor of 1.34 or 2 fails them. The transient check at
   the end of these notes does not confirm the new referral on the extraction, where it reads 1.18 times
   the prediction across the units.

Both held copies on one bias output
   The sampling and integrating copies shared xbias, so each OTA1 ran at half current (5 uA in a tail finger
   instead of 9.8 uA). Each copy now has its own bias block, in the decks of both integrators.

A 1/f^2 term at the lower band edge
   Gate leakage into the floating summing node is shot noise that rises as 1/f^2 in the voltage across
   Cint1. Taken from 1 kHz it gave 34.3 uV at tt and 112.7 uV at ff referred to the input (the same runs
   across Cint1 as above), although its effect in band is far smaller. Across the units the term is gone,
   because the OTA holds the summing node and the leakage charge goes onto Cint1: the rise of the
   non-flicker density at 100 Hz over its level at 1 MHz integrates to 0.001 uV from 1 kHz at tt and
   0.025 uV at ff. The white part is still integrated from 1 MHz up, where the flicker density
   (9.4 nV/sqrt(Hz) at tt) has fallen below the white level (15.2 nV/sqrt(Hz)). A 1/f^2 term would need
   about 22 uV/sqrt(Hz) at 1 kHz to reach 1 % of the white power above 1 MHz, and the bench fails if it
   does. The white level below 1 MHz adds about 0.5 % to the white power.

Flicker noise counted as white
   The old figure integrated the flicker noise from 1 kHz with the rest and divided it by the oversampling
   ratio, but it lies in the band. It is now measured on its own from the flicker sources of the MOS devices
   and resistors. In the phi2 network its density falls as f^-1.00 between 625 Hz and 80 kHz at both corners (a fit that the
   bench checks), and the model's 1/f sequence is sized exactly on that band. Over 2^18 samples the test
   finds the in-band RMS within 3 % of the setting for seeds 5 to 7 (the test allows 15 %) and a slope of
   -0.92 to -1.04 (it allows ±0.15).

Integrator 2
   The same charge argument holds for integrator 2. In phi2 its summing node holds Cx2 and Cd2 with their
   plates held (the joined x1 plates and the references), so the charge that stays is (Cx2 + Cd2) times the
   voltage across them, 1.5 vsum over Cx2 when referred to x1. The old figure, the voltage across Cint2 times
   Cint2/Cx2, was (1 + Cp2/(Cx2 + Cd2)) times that. With its own bias as well, the phi2 figure at tt fell
   from 253 to 244 uV at x1 and the whole of integrator 2 from 283 to 279 uV. Its in-band flicker is 44.7 uV
   at x1 (tt). Integrator 1's gain shapes it on the way to the input, by 2 sin(pi f/fs)/a1, which leaves
   about 2.8 uV at the input for a 1/f density over the band, so it stays in the white figure.

.. list-table:: Integrator 1 per sample across the units, extracted layout, estimate from .noise
   :header-rows: 1

   * - Figure
     - tt
     - ff
   * - phi1 network, white (sqrt(2kT/Cs1))
     - 89.6 uV
     - 102.7 uV
   * - phi2 network before (across Cint1 times Cint1/Cs1, shared bias, all of it from 1 kHz)
     - 282 uV
     - 356 uV
   * - phi2 network, white, after
     - 219.0 uV
     - 251.8 uV
   * - phi2 network, flicker from 625 Hz to 80 kHz
     - 20.7 uV
     - 22.2 uV
   * - int1.noise_v before, after
     - 296.3, 236.6 uV
     - 370.5, 271.9 uV
   * - in-band noise of integrator 1 (noise_v/8 with flicker_v), before, after
     - 37.0, 36.1 uV
     - 46.3, 40.6 uV
   * - phi2 network, white, across Cint1 times Cint1/Cs1 with its own bias
     - 290.3 uV
     - 345.8 uV

The split by device group comes from ``python3 benches/noise_split.py`` on the run folders of the runs after
the change (build/signoff/after_tt/spec/model/tt and the ff one). The white part of each group is scaled by
the same factor as the network's white figure, which adds the level below 1 MHz. Cascodes are the
first-stage cascodes. The second stage holds its drivers, cascodes and current sources, and the Miller
capacitors count with the capacitors (their series resistance). The top-plate and reference switches include
the unit drivers and the input boost generators.

.. list-table:: Phi2 noise of OTA1 and integrator 1 by device group, across the units, extracted layout
   :header-rows: 1

   * - Group
     - White tt
     - White ff
     - In-band flicker tt
     - In-band flicker ff
   * - input pair
     - 148.2 uV (45.8 %)
     - 171.8 uV (46.5 %)
     - 14.96 uV (52.3 %)
     - 16.58 uV (55.9 %)
   * - first-stage loads
     - 81.5 uV (13.9 %)
     - 91.4 uV (13.2 %)
     - 12.92 uV (39.0 %)
     - 13.67 uV (38.0 %)
   * - cascodes
     - 22.0 uV (1.0 %)
     - 24.1 uV (0.9 %)
     - 6.08 uV (8.6 %)
     - 5.40 uV (5.9 %)
   * - nulling resistors
     - 84.0 uV (14.7 %)
     - 93.8 uV (13.9 %)
     - 0
     - 0
   * - second stage
     - 82.2 uV (14.1 %)
     - 98.1 uV (15.2 %)
     - 0.49 uV (0.1 %)
     - 1.08 uV (0.2 %)
   * - CMFB and bias
     - 6.1 uV (0.1 %)
     - 7.5 uV (0.1 %)
     - 0
     - 0
   * - top-plate and reference switches
     - 70.7 uV (10.4 %)
     - 80.6 uV (10.2 %)
     - 0
     - 0
   * - capacitors (series resistance)
     - 2.0 uV
     - 2.1 uV
     - 0
     - 0
   * - total
     - 219.0 uV
     - 251.8 uV
     - 20.69 uV
     - 22.18 uV

Shares are of power. The input pair and the first-stage loads carry 91 % of the in-band flicker at tt and
60 % of the white power, so a larger input pair and longer loads are where the next OTA1 gains most.

SNDR of the model
   The SNDR below is the model's figure at -3 dBFS on the parameters of those runs. Seed 1 is the bench's
   own figure. Seeds 1 to 8 come from the same parameter files through model/loop.py with only the seed
   changed (2026-12-25 17:05 UTC), because a 1/f sequence spreads more from seed to seed than white noise
   (its power sits in the lowest bins). Seed 1 gives the largest flicker of the eight, 1.39 times the set
   RMS in the band under the measurement's window (the same sequence through integrator 1 alone), so the
   bench's figure at tt fell although the in-band noise did not.

.. list-table:: Model SNDR at -3 dBFS, parameters from the extracted layout, nominal
   :header-rows: 1

   * - Corner
     - Before, seed 1
     - After, seed 1
     - Before, seeds 1 to 8, mean (range)
     - After, seeds 1 to 8, mean (range)
   * - tt
     - 79.46 dB
     - 78.77 dB
     - 79.27 dB (78.27 to 79.83)
     - 79.48 dB (78.77 to 80.46)
   * - ff
     - 77.47 dB
     - 77.66 dB
     - 77.16 dB (76.11 to 77.99)
     - 78.24 dB (77.39 to 79.31)

With the tt parameters after the change (benches/model.py --params on edited copies, 17:03 UTC), the white
noise of integrator 1 alone costs the model 10.3 dB (81.27 dB with the flicker off, 91.58 dB with both off)
and its flicker alone 10.4 dB at seed 1 (81.18 dB with the white noise off, 83.76 dB on average over seeds 1
to 8).

Run time
   The block decks of the model bench took the CPU seconds below (cpu_seconds.txt of each run folder). The
   other decks ran 20 to 45 % faster in the later runs with no change to them, so only the noise decks
   compare. They hold a second bias block and write every source's spectrum (about 14 MB a
   network, which the bench reduces to a table of devices and deletes).

.. list-table:: CPU seconds of the model bench's block decks, nominal
   :header-rows: 1

   * - Run
     - All block decks
     - noise1 + noise2
   * - tt before
     - 157.0
     - 10.7
   * - tt after
     - 110.7
     - 10.0
   * - ff before
     - 152.2
     - 10.0
   * - ff after
     - 110.2
     - 8.5

Transient check of the referral
   ``make noise-referral`` (benches/noise_referral.py) checks the referral outside the sign-off. A copy of
   integrator 1 gets a seeded PWL source in series with OTA1's input on the P summing node, with a point every
   1 ns around phi2d and zero elsewhere, gated on by phi2d so that it is fully on when the phi2 switch opens
   and off in phi1. trnoise can't be seeded, so the points come from numpy with a fixed seed. The integrator is
   clocked by the settle testbench's phases (2 ns gap, 200 ps edges) with its input at the common mode, four
   units up and four down, and integrator 2's input load. x1 is read 2 ns before each rise of phi2, and the
   variance of its steps after the first 20 of 200 cycles, over (Cs1/Cint1)^2 with Cs1/Cint1 = 8/32, is the
   source's noise at the input. The prediction is the .noise method for that source alone: an AC run of the
   held phi2 network with the source at 1 V, its gain to the units (or to Cint1) squared, times the PWL's
   density 2 sigma^2 T sinc^4(fT), integrated from 100 Hz to 20 GHz. The source is sized so that the
   prediction across the units is 2.00 mV. The runs use the kit's tt models at 27 C and 1.2 V, the schematic
   of integrator 1 unless named, on 2026-12-25 with one ngspice process each.

.. list-table:: Referral check, input-referred RMS of x1's steps (estimate from .noise against a transient)
   :header-rows: 1

   * - Run
     - Steps
     - Measured
     - Predicted across the units
     - Predicted across Cint1
     - Measured over each prediction
     - CPU s
   * - schematic, seed 20261225, 17:24 UTC
     - 179
     - 2.137 mV
     - 2.000 mV
     - 2.316 mV
     - 1.068, 0.923
     - 1092
   * - schematic, seed 7, 17:24 UTC
     - 179
     - 2.162 mV
     - 2.000 mV
     - 2.316 mV
     - 1.081, 0.934
     - 1076
   * - schematic, seed 11, 17:47 UTC
     - 179
     - 1.948 mV
     - 2.000 mV
     - 2.316 mV
     - 0.974, 0.841
     - 941
   * - schematic, three seeds pooled
     - 537
     - 2.084 mV
     - 2.000 mV
     - 2.316 mV
     - 1.042, 0.900
     -
   * - schematic, no source (--scale 0, 80 cycles), 17:47 UTC
     - 59
     - 0.17 uV
     - 0
     - 0
     -
     - 379
   * - extracted (after_tt's netlist), seed 20261225, 17:59 UTC
     - 179
     - 2.380 mV
     - 2.000 mV
     - 2.533 mV
     - 1.190, 0.940
     - 1303
   * - extracted, seed 7, 18:05 UTC
     - 179
     - 2.348 mV
     - 2.000 mV
     - 2.533 mV
     - 1.174, 0.927
     - 1437
   * - extracted, two seeds pooled
     - 358
     - 2.364 mV
     - 2.000 mV
     - 2.533 mV
     - 1.182, 0.933
     -

One run of 179 steps gives the RMS within about 5 % (one standard deviation), and the pooled runs within 3 to
4 %. Without the source the steps vary by 0.17 uV, so the simulator adds nothing that counts. On the
schematic the two predictions differ by only 16 %, and the pooled measurement lies 1.4 standard deviations
above the prediction across the units and 3.3 below the one across Cint1. On the extraction it lies 18 %
above the prediction across the units and 7 % below the one across Cint1, so this check does not confirm
the new referral there, and the question is open. Two causes are known and neither has been measured on
its own. First, the check gates the source off with phi2d after the summing node is isolated, and the
charge that the source holds on OTA1's input gates then moves onto the node as a step that the real,
ungated noise does not make. Second, the top-plate node carries about 30 fF of extracted wiring to fixed
nodes besides its switches' junctions, and that charge leaves with the units at the end of phi2 although
the voltage across the units does not count it (about 4 % of Cs1). Neither explains why the extraction
reads 13 % higher than the schematic. The next step is a check with the source on in every phase, whose
prediction adds the hold network's own share of each step, and an observation of the charge through the
phi2 switch (a current-controlled source into a capacitor), which counts every capacitance of the
top-plate node. Until then the white phi2 figure of the model may be low by up to about 18 % in RMS.

The seeds 20261225 and 7 on the schematic ran the script of 9164e23, seed 11 and the run without the
source the same decks with --scale added, and the extracted runs the script of c23a224, whose transfer deck
also has the 100 Tohm node shunt. CPU seconds are those of cpu_seconds.txt
(the AC run takes 1.2 to 1.6 s of them), on a machine that ran other benches at the same time.

Quantizer thresholds and the loop's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Model thresholds without the loop's kickback
   The threshold decks drove the eight latches from an ideal source through 1 kohm and 0.5 pF a side and
   found the thresholds 2.6 to 28 mV outside the ladder's. In the loop, x2 is held by OTA2 with only Cint2 as
   feedback when phi1 rises, and the latches' own kickback pulls it towards zero before they regenerate. The
   model therefore quantized x2 on a scale that was too fine.

   A second search drives the latches from integrator 2 as it is wired in the modulator. The deck
   contains OTA2, Cint2, Cx2, the DAC units and their drivers, the CMFB and the bias block, and the clock
   block clocks the latches with phi1 (the model bench now lists the clock block among its cells). x1 comes
   from a bench source through 1 kohm a side. The DAC selection stays at units 0 to 3, so no DAC plate moves
   and x2 steps by about twice x1 each cycle. A deck takes x2 up through one level per latch, one clock each,
   and reads the held x2 (x2p - x2n) where phi1 passes 0.1 V, before the latch tails conduct. Every decision
   at every edge narrows that latch's interval with the measured x2 rather than with the level that was aimed
   at. The next deck aims at each interval's middle less that latch's last miss. At tt, integrator 2's
   finite gain and leak put x2 -1.1 to 10.6 mV from where ideal steps of twice x1 would take it, and that
   offset changed by less than 0.1 mV from one deck to the next from the fifth deck on. The search runs from
   48 mV inside each design threshold out to twice it plus 24 mV, and stops when every interval is narrower
   than 1 mV. An undecided latch, a missing measure, decisions that disagree by more than 1 mV, a threshold
   at the end of its range and thresholds that do not ascend all fail the bench (tests/test_model_params.py).

   A clocked integrator has no DC operating point of its own. For the operating point, switches tie the
   summing nodes to unity DC feedback, the CMFB sense node to its steady state and the x1 plates to x1, and
   they open 1 ps into the transient. With 1 TH inductor ties instead, x2's common mode jumped from 0.59 V
   to 1.10 V within 0.4 ns of the start (trial deck at tt). The bias core and the phase gates need a
   node set to converge.

   Latches that were already resolved were at first left out of later decks. x2 then took steps of up to
   0.9 V between probes, the misses changed by up to 10 mV from one deck to the next, and at ss latch 7
   decided high at 545.52 mV and low at 546.89 mV, which failed the bench. Every deck now probes all eight
   latches in the same order.

   Thresholds from the nominal model bench (`signoff sim signoff/snirot.toml model --corner C --samples 0
   -j 1`, schematic of integrator 2, the quantizer and the clock block), in mV. The earlier decks ran on
   853d59f on 2026-12-25 from 16:37 UTC. The new figures come from d26257f (tt and ss from 17:56 UTC, ff from
   18:19 UTC).

   .. list-table::
      :header-rows: 1

      * - Latch
        - Design
        - tt, earlier deck
        - tt, in the loop
        - ss, earlier deck
        - ss, in the loop
        - ff, earlier deck
        - ff, in the loop
      * - 0
        - -306.25
        - -333.62
        - -487.32
        - -334.38
        - -618.35
        - -331.38
        - -444.41
      * - 1
        - -218.75
        - -234.88
        - -331.46
        - -234.88
        - -339.64
        - -232.63
        - -306.16
      * - 2
        - -131.25
        - -139.87
        - -186.51
        - -139.87
        - -195.90
        - -138.37
        - -177.80
      * - 3
        - -43.75
        - -46.38
        - -60.37
        - -46.38
        - -64.15
        - -46.38
        - -58.39
      * - 4
        - 43.75
        - 46.38
        - 60.17
        - 46.38
        - 64.28
        - 46.38
        - 58.26
      * - 5
        - 131.25
        - 139.87
        - 185.70
        - 139.87
        - 199.29
        - 138.37
        - 176.31
      * - 6
        - 218.75
        - 234.88
        - 326.52
        - 234.88
        - 357.26
        - 232.63
        - 301.56
      * - 7
        - 306.25
        - 333.62
        - 488.01
        - 334.38
        - 546.71
        - 331.38
        - 440.39

   The design thresholds are 0.63 to 0.73 of those in the loop at tt, 0.50 to 0.68 at ss and 0.70 to 0.75
   at ff, and the outer latches move furthest. Latch 0 at ss sits at -618 mV, beyond the ±0.6 V to which the
   model holds x2, so the model's quantizer loses its lowest level there. The thresholds at ss are not
   symmetric (-618 against +547 mV for the outer pair).

   The model's SNDR with the earlier and the new thresholds, with every other parameter from the new run
   (its params.json with only thresholds_v swapped, `python3 benches/model.py --params FILE --folder DIR`,
   seed 1, 2026-12-25 18:17 to 18:37 UTC). The other parameters of the earlier and the new runs are identical.
   With the earlier thresholds the model reproduces the SNDR of the earlier runs.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Earlier thresholds
        - Thresholds in the loop
        - x2 peak, in the loop
      * - tt
        - 79.46 dB
        - 79.07 dB
        - 0.515 V
      * - ss
        - 80.99 dB
        - 80.47 dB
        - 0.551 V
      * - ff
        - 77.47 dB
        - 77.56 dB
        - 0.479 V

   With the earlier thresholds x2 peaked at 0.38 V at every corner. The SNDR falls by 0.39 dB at tt
   and 0.52 dB at ss, and rises by 0.09 dB at ff. On 1cc8aa1, whose ff thresholds differ from these by at
   most 1.5 mV, the ff figure was 77.42 dB, so differences of 0.1 dB are within what such small changes
   move. The cause was not looked into.

   CPU time of the threshold search (sum of the quantizer decks in cpu_seconds.txt of the runs above, on a
   machine that ran other benches at the same time):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Earlier deck
        - In the loop
      * - tt
        - 70.2 s (7 decks)
        - 828.3 s (9 decks)
      * - ss
        - 61.1 s (7 decks)
        - 854.5 s (9 decks)
      * - ff
        - 61.2 s (7 decks)
        - 843.5 s (9 decks)

   A deck of nine clocks takes 80 to 140 CPU s, about 2,900 Newton iterations a clock (trial deck at tt).
   The deck holds about 590 transistors against 240 in the latches alone, and the edges of the phases
   add time points. The search is about twelve times slower than before and far from a minute, so the
   model bench now takes about 15 CPU minutes more at every corner and sample. This is open. Nine decks are
   the least that bisection needs to bring ranges of up to 380 mV under 1 mV, so a shorter search needs
   fewer clocks a deck or a cheaper deck.

   Because of that time the sign-off keeps the search behind the bench source (measure_source_thresholds),
   which took 61 to 70 CPU s, and the search in the loop runs only through `make model-loop-thresholds`
   (MODEL_THRESHOLDS=loop in the model bench's environment). Both searches stay in benches/model_params.py
   with their tests. The model's SNDR in the sign-off is therefore that of the thresholds behind the source,
   0.05 to 0.5 dB above what the loop's own thresholds give at the three corners (the table above), and the
   item stands on the pending list until the quantizer decides on x2 as held or the search gets cheaper.

Agreement and DAC error
~~~~~~~~~~~~~~~~~~~~~~~

Agreement figure hid a gain error of integrator 1
   The agreement bench fitted a least-squares gain to the model's x1 before it took the RMS difference, so the
   figure could not show an error of Cs1/Cint1 or of OTA1's gain. The bench now compares x1 as it is. The
   model's cycle n is compared with the transistors' x1 at 0.975 of the same cycle, with no time shift. The
   model is moved by one constant offset to the transistors' state at cycle 7, because the open-loop replay
   starts from zero while the transistors start up, and the bench prints that offset (int1_offset_mv) with a
   line that states the comparison.

   The bench ran once at tt with the fitted comparison (`signoff sim signoff/snirot.toml agreement --corner tt`,
   2026-12-25 from 16:33 UTC, extracted integrator 1, no mismatch sample, 2,535 CPU s with two other runs on
   the machine). Its record was then judged again offline with the bench's own functions, on the replay of
   model_params.measure_replay's parameters for the same header and netlist, and with Cint1 or OTA1's gain
   curve changed in copies of those parameters:

   .. list-table::
      :header-rows: 1

      * - model of integrator 1
        - with a fitted gain (before)
        - without (now)
      * - nominal
        - 0.872 % (gain 0.9991)
        - 0.872 %
      * - Cs1/Cint1 10 % high
        - 1.62 % (gain 0.905)
        - 3.15 %
      * - Cs1/Cint1 10 % low
        - 0.23 % (gain 1.113)
        - 2.61 %
      * - OTA1's gain divided by 10
        - 3.81 % (gain 0.951)
        - 4.03 %

   The nominal model meets the 2 % of the specification with the same margin as before, since the fitted gain
   was within 0.1 % of one, and the offset at cycle 7 is -176.3 mV, set by the first cycle, in which the
   transistors are still in reset. The 256 cycles of input, sel and x1 of that run and their replay parameters
   are kept as a generated test case, and the tests replay it and require the nominal model to give 0.8725 %
   and both models with Cs1/Cint1 off by 10 % to miss the 2 %.

Replay ran every block simulation of the model
   The model half of the agreement bench ran model_params.measure, thresholds, noise and integrator 2 included,
   where the replay of integrator 1 uses only OTA1's gain curve, the capacitors and the settling error. It now
   runs model_params.measure_replay, which runs those three decks alone. The replay reads a parameter file of
   its own with the references, the sixteen units and integrator 1, so nothing that is not measured has to be
   filled in. The replay is noiseless, as the transistors are in transient.

   In the run above the model half's decks took 158 CPU s (13 decks). measure_replay on the same header and
   netlist took 44.1 CPU s (gain1 12.6 s, capacitors 3.0 s, settle 28.6 s, 2026-12-25 17:22 UTC), and the
   replay gave the same figure.

DAC error renormalised to three sigma
   The DAC error rescaled the sixteen unit errors of each sample so that their RMS was exactly three times the
   kit's unit sigma, which made the worst of 20 draws better than draws made at three sigma, and it scaled the
   extraction's systematic unit pattern along with the random part. The model bench now runs the capacitor
   deck twice in one deck (units.sp), first at the sample and then with the kit's cap_cmim mismatch switched
   off (alterparam cap_cmim mm_ok = 0, then reset). ngspice keeps the sample's draw across the reset, so the
   second pass is the same extraction without mismatch. The random error of a unit is its capacitance at the
   sample over its capacitance without mismatch, less one, and the unit at three sigma is its nominal value
   times one plus three times that error. Nothing is scaled after. Without mismatch the random errors are zero
   and the figure is that of the extraction's pattern alone.

   The model bench ran at tt with 20 samples (`signoff sim signoff/snirot.toml model --corner tt --samples 20 -j 2`,
   2026-12-25 from 17:23 UTC, extracted integrator 1, 123 to 175 CPU s a run). The figures before are those of
   the renormalising function on the same runs' units and sel records, computed offline.

   .. list-table::
      :header-rows: 1

      * - sample at tt
        - random unit errors, RMS
        - dac_error_dbfs before
        - now
      * - none (no mismatch)
        - 0.000 %
        - -125.74
        - -135.55
      * - 1
        - 0.106 %
        - -116.76
        - -115.84
      * - 2
        - 0.120 %
        - -119.56
        - -116.23
      * - 3
        - 0.084 %
        - -121.33
        - -120.25
      * - 4
        - 0.110 %
        - -118.53
        - -116.86
      * - 5
        - 0.101 %
        - -120.10
        - -117.52
      * - 6
        - 0.117 %
        - -116.34
        - -114.23
      * - 7
        - 0.096 %
        - -117.99
        - -118.01
      * - 8
        - 0.152 %
        - -119.12
        - -117.06
      * - 9
        - 0.132 %
        - -117.61
        - -113.31
      * - 10
        - 0.114 %
        - -119.06
        - -115.75
      * - 11
        - 0.087 %
        - -116.55
        - -114.41
      * - 12
        - 0.077 %
        - -123.01
        - -124.91
      * - 13
        - 0.109 %
        - -121.17
        - -121.08
      * - 14
        - 0.101 %
        - -117.26
        - -117.85
      * - 15
        - 0.110 %
        - -124.32
        - -119.48
      * - 16
        - 0.115 %
        - -119.62
        - -117.18
      * - 17
        - 0.120 %
        - -119.36
        - -116.66
      * - 18
        - 0.164 %
        - -118.16
        - -113.09
      * - 19
        - 0.135 %
        - -118.72
        - -115.24
      * - 20
        - 0.121 %
        - -116.96
        - -114.39

   The worst of the 20 samples is now -113.09 dBFS (sample 18), against -116.34 dBFS (sample 6) before, so
   3.3 dB of the margin to -90 dBFS came from the renormalisation. The units without mismatch were the same
   to every digit in every sample and in the run without mismatch, which shows that the second pass of the
   deck has no mismatch left.

   The extraction's pattern (the units without mismatch against their side's mean) has an RMS of 0.107 %, as
   large as the kit's random sigma of 0.110 % for one unit. It is now kept at its own size, where it used to
   be scaled with the random part (by about 3.1 without mismatch). The deck costs 11 to 12 CPU s at a sample.

   Samples 4 to 20 at tt serve the dac_error row alone. Their sel sequence comes from the model's loop at that
   sample's own parameters, so the bench still runs every block simulation for them.

Capacitor deck run twice
   The model bench first ran the capacitor deck for the model's parameters and then the units deck, whose first
   pass is the same deck, and checked that the two agreed. The model's parameters now take every capacitor from
   the units deck's first pass, so the bench runs the deck once. The model bench at tt with two samples gave the
   same figures afterwards (`signoff sim signoff/snirot.toml model --corner tt --samples 2`, 2026-12-25 20:27 UTC).

Replay without its flicker parameter
   When integrator 1 took its flicker parameter, the replay's own parameter file, written for integrator 1
   alone, did not carry it, so a replay with noise applied no flicker and the test of the 1/f sequence found a
   band power of 1.5e-25 V². The replay's file now holds int1_flicker (zero unless noise is asked for), and the
   loop and the replay read the references, units and integrator 1 through the same tasks of the parameter
   package.

Noise seed printed
   SNDR scatters by about 0.4 dB (one sigma) over noise seeds with fixed parameters, so the model bench now
   prints the seed of its noise sources (noise_seed) beside sndr_db. Under the sign-off the seed is
   SIGNOFF_SEED, the mismatch sample's number, and 1 without mismatch.


Sign-off
--------

Landing CI failed with its cause out of sight
   A CI run of the revision before the booster clean-up was reverted ended with exit 1 after 4896 s, and the
   part of its log that CI keeps held only integrator 1's verdict, so the failing item of the modulator's sign-off
   is not known. The only circuit change since the last green .ci/run (revision 128f393) was OTA2's boost
   generators written out as bootgate2 at the same sizes, so that change was reverted and the netlists are again
   those of 128f393. .ci/run now repeats the modulator's sign-off after the pending list, where a short tail shows it.

Agreement bench ran on without the DWA library
   A run of the agreement bench at tt (`signoff sim signoff/snirot.toml agreement --corner tt`, 2026-12-24, 41
   CPU minutes) on a checkout where `make build` had not run went through with the cosimulated DWA missing:
   ngspice printed that d_cosim failed to load its library and went on with sel held low, so the codes stuck
   at 8 and the bench printed a sine gain of 0. The row failed, but for the wrong reason. The bench now treats
   "cannot open shared library" and "failed to load" in the ngspice log as errors and stops (tests/test_agreement.py).

Whole-circuit run stopped at ss, vin = -0.5
   In a .ci/run of 2026-12-24 (the first with the top-plate mend of the integrator 1 layout, the sources of e2b7c1a) the
   modulator run at ss with vin = -0.5 stopped at 3.23 us with 'timestep too small' (a step of 1.25e-21 s), so
   dc_code has no figure there. The other eight runs gave 0.000 % at tt and at ss, and 0.000 to 0.125 % at ff
   (extracted integrator 1, the other blocks schematic), and the .ci/run of 19:41 UTC that day gave the same figures.
   The same run through `signoff sim` on a clean clone of the same sources stopped at the same time point (3.22997 us,
   2026-12-24 from 18:20 UTC, about 6 minutes), so the stop is reproducible. The step is ngspice's minimum step of
   1e-20 s (1e-11 of the 1 ns step limit) cut by eight, which in its transient loop is the cut after a Newton
   failure, so the run failed to converge at the minimum step rather than meeting a breakpoint it could not pass.
   The 6.25e-21 s of the earlier stops with a 5 ns limit fits the same reading.

   The run's deck with every node saved (the same deck, `ngspice -b`, 2026-12-24) shows where. The stop falls
   7.3 ns after phi1 rose, while latch 1 was still deciding: x2's difference sat so close to its threshold that
   both regenerating nodes of the StrongARM hung at about 0.585 V for several nanoseconds. Within the last accepted
   step, of 0.52 ns, that latch resolved and its SR stage flipped (q from 1.08 to 0.46 V in one step), and from
   that point no step converged. Latches 0 and 2 were deciding at the same time, also slowly, because the
   StrongARM's long tails give it only a few uA at ss and -20 C. A latch this slow still settles long before the
   DWA register takes the codes, just ahead of the next phi1, so the fault is in how the run steps across the
   decision, not in the circuit.
   The same run on a copy with xtrtol taken out of the deck's options (so that ngspice cuts trtol to 1) ran
   through and gave code_error_pct of 0.000 % and power_mw of 0.379 (`signoff sim signoff/snirot.toml modulator
   --corner ss --at vin=-0.5`, 2026-12-24 from 18:17 UTC, 3,498 CPU s against about 2,340 for a run with xtrtol 3,
   beside two to four other runs). Taking xtrtol out of every whole-circuit run would add about half to their CPU
   time, which CI's time can't carry (Sign-off past CI's 120 minutes, below), so the decks keep xtrtol 3.

   A second try repeated only a stopped run: the modulator deck's control block checked the last time point
   after `run` and, short of the end, ran again from the start with xtrtol 1 (a copy, `signoff sim` at ss,
   vin = -0.5, 2026-12-24 from 19:28 UTC, 4,261 CPU s in all, beside the .ci/run of 19:41 UTC). The second run went
   through with the same power_mw of 0.379287 as the run without xtrtol, but the sign-off reads the first run's
   'timestep too small' in the log and gives the run no value, as it should for a log that holds an aborted
   analysis. The change was not kept.

   After OTA1's CMFB amplifier and second stage changed (Integrator 1 layout, "Extracted settling of 0.049 % at
   ss after the CMFB mend"), the same run with xtrtol 3 went through: code_error_pct 0.000 % and power_mw 0.413
   (`signoff sim signoff/snirot.toml modulator --corner ss --at vin=-0.5`, 2026-12-24 23:14 to 00:00 UTC, about
   2,720 CPU s on a core of its own beside six to eight other runs). Nothing was changed to that end: the circuit
   changed, so the latch decisions fall elsewhere, and a later change can meet a Newton failure at some other
   decision in the same way. The stop is a weakness of the decks' options, not of the circuit. It came back at
   tt (below, "Whole-circuit run stopped at tt, vin = 0.5").

Whole-circuit run stopped at tt, vin = 0.5
   The .ci/run of 1566ca7 (2026-12-25 from 02:32 UTC, a clean clone with an empty HOME) ended SIGNOFF FAIL for
   the modulator because its run at tt with vin = 0.5 stopped at 10.2592 us with 'timestep too small' (a step of
   1.25e-21 s, cause unrecorded), so dc_code had no figure there. Its eight other runs went through, among them
   the ss run at vin = -0.5 that had stopped before OTA1's mends. The stop falls about 5 ns into cycle 105, in
   the latch decision, as at ss before. The same run through `signoff sim` on a copy stopped at the same time
   point after 1,050 CPU s (2026-12-25 from 04:02 UTC), so it is reproducible. Every run in this note simulates
   the extracted integrator 1 and the other blocks from their schematics.

   Three options (cshunt at two values) were tried on copies of the decks, each a single `signoff sim` run,
   with the stopped ss run of the sources of e2b7c1a (3.23 us, about 6 CPU minutes to the stop) as the short
   case, five to seven runs on the 8-core machine at once (2026-12-25 from 04:02 UTC):

   - itl4=100 (ten times the Newton iterations a time point may take): stopped at the same 3.22997 us, so the
     failure is not a Newton run that needs a few more iterations.
   - cshunt=1e-15 (1 fF from every node to ground): passed 3.23 us and stopped later, at 12.41 us (1,194 CPU s),
     so it only moved the stop. cshunt=1e-16 passed 3.23 us on the old case and was stopped by hand at 1,380 CPU s
     with no verdict; on the tt case it was stopped by hand at about 690 CPU s, before the point in question.
   - method=gear (Gear integration, the sign-off's method, with reltol 1e-3, KLU and xtrtol 3 kept): passed both
     stop points. The old ss case ran past 2,850 CPU s and the tt case past 2,890 CPU s, where both were stopped
     by hand to free the cores for the .ci/run below, so neither gave figures; that .ci/run measured Gear's
     cost.

   Gear was then run in full: a .ci/run on a clean clone of 06f5be4, the decks of 1566ca7 with method=gear in
   the modulator and agreement decks and nothing else changed (2026-12-25 from 04:51 UTC, the same machine,
   nothing else running). Its run at tt with vin = 0.5 went through, but the one at ff with vin = 0 stopped at
   24.03 us with the same 'timestep too small' (a step of 1.25e-21 s, cause unrecorded), so that .ci/run ended
   SIGNOFF FAIL as well, after 97.0 minutes and 737.6 CPU minutes (44,076 s user, 182 s system) against 82.5 and
   619.7 for the trapezoidal .ci/run of 1566ca7. Its modulator runs took 3,146 to 3,324 CPU s against 2,574 to
   2,723 (read with ps, the same machine, as full), about 22 % more, and its agreement run 3,277 against 2,639 s.
   The figures moved little: power at tt, vin = 0, 0.6482 against 0.6487 mW, the sine gain error 0.0614 against
   0.0617 %, agreement 0.875 against 0.878 %, and dc_code by at most one level in 200 cycles (0.125 %) in some
   runs. Gear moves the stop, as cshunt does, and costs time, so the decks went back to trapezoidal integration.

   What stops these runs is not found. Four readings fit what was seen and none is shown: a Newton failure of
   the analog solution at the flip of the SR stage, which more iterations do not cure; an input of the
   DWA's adc_bridge (in_low = in_high = vdd/2, no hysteresis) passing its threshold within the step in which a
   slow latch resolves, so that the event-driven side does not settle; a step cut by a breakpoint of the
   XSPICE devices; or a node whose charge makes the step's truncation estimate collapse. The next tries are a
   run with every node saved across the stop at tt, vin = 0.5 (about 17 CPU minutes) to see which of them it is,
   and the adc_bridge given a band between its thresholds, which moves no analog node. Until one of them holds
   for all ten whole-circuit runs, dc_code stands on the pending list with its figures.

   The band was tried once on both stopped cases, with trapezoidal integration kept: copies with the DWA's
   adc_bridge at in_low = 0.4 vdd and in_high = 0.6 vdd (an input between the two reads as unknown until it
   leaves the band; the DWA takes therm only at its clock, long after the latches settle), `signoff sim` of the
   modulator at tt with vin = 0.5 on the sources of 1566ca7 and at ss with vin = -0.5 on those of e2b7c1a
   (2026-12-25 from 06:25 UTC, the two runs alone on the machine). Both went through: code_error_pct 0.000 % and power_mw 0.6473 at tt in
   2,110 CPU s, and 0.000 % and 0.3792 mW at ss in 1,988 CPU s, the same power as the earlier ss run without
   xtrtol (0.379287). That fits the reading of the adc_bridge, but two runs are no proof: Gear and cshunt also
   passed one stop point and then stopped elsewhere.

   The band is now in the cell, together with the boost generators' new fingers (Integrator 1 layout, "Boost
   generators cost a third of the extracted transistors"). With both, the runs at tt and ff with vin = 0.5 went
   through (`signoff sim` on a copy, 2026-12-25 from 08:47 UTC, eight runs on the 8-core machine): code_error_pct
   0.125 and 0 %, power 0.6458 and 1.0382 mW, 2,087 and 2,130 CPU s. xtrtol 7 was tried again on top of the band.
   The runs at tt with vin = 0.5 and at ff with vin = -0.5 stopped at 11.67 and 14.60 us with the same 'timestep
   too small' (1.25e-21 s), so the band does not make the looser tolerance safe. A rerun of the tt case with every
   node saved from 11.64 us (`ngspice -b`, 797 CPU s) stopped at the same 11.6725 us and shows where the stop
   falls: 2.6 ns after the falling clock edge, 0.6 ns after phi2 rose, with phi2d still low. The accepted steps
   before it were 37 to 155 ps and growing, and the next is 1.25e-21 s, with no shrinking sequence between. Every
   input of the bridges and of d_cosim stands still there (dwa_clk, therm and sel at their rails), so this stop
   at least is not at an XSPICE event, against the reading of the adc_bridge above. The nodes that move fastest
   are the phi2d delay node, the CMFB plates of both OTAs and OTA2's CMFB booster, all switched by phi2. The kit's
   r3_cmc resistors print 988 warnings of voltages beyond their vmax in the stopped runs and none in those that
   went through, which shows that Newton diverged at the stop rather than why. Read from ngspice's transient loop and the d_cosim and dac_bridge code models
   (not run): the dac_bridge sets only permanent breakpoints, which the loop drops when they fall within its
   minimum break of the last point, and d_cosim shortens a step only when its output comes more than its delay
   after the last accepted point, which the 1 ns step limit rules out. A step backed up to a temporary breakpoint
   has no such lower bound.

   In the .ci/run of da06fce (2026-12-25 from 09:29 UTC, band and xtrtol 3) all nine modulator runs and the three
   agreement runs went through, dc_code read 0.125 % or less at every corner, and the row left the pending list.
   The cause of the stops is still not shown, so a later change of circuit or options can meet one again, and
   such a run is the first thing to read when a whole-circuit figure goes missing.

Sign-off past CI's 120 minutes
   The .ci/run of revision c6d8b68 (2026-12-23, from 22:00 UTC) took 123 minutes of wall time and 943 CPU minutes.
   The sign-off starts runs in the order of the locked rows, which puts the 27 model runs and the 40 latch samples
   ahead of the nine modulator runs, so these started 25 minutes late and ended last, at about 72 CPU minutes each
   on that machine. The sign-off now starts every run at once (-j 100) with bench time limits for shared cores.
   That has not been run in full, and the CPU total alone keeps an 8-core machine of that speed near 115 minutes.
   It was then run in full by the landing CI of 663158b, which did not finish within CI's 7200 s: the modulator's
   spec check alone took 7118 s. The whole-circuit decks then took xtrtol 3 and KLU (above, "Whole-circuit run
   time, XSPICE truncation tolerance"), and the .ci/run of 0ec0ab5 took 552 CPU minutes and 85 minutes of wall
   time on a machine where the settle bench takes 133 CPU s at tt, with three runs of the design notes beside it
   (README, "Run times"). On a machine 1.5 times slower that is still about 105 of CI's 120 minutes on 8 cores,
   so the run time stays open.

Met rows left on the pending list failed the sign-off
   The .ci/run of da06fce (2026-12-25 from 09:29 UTC) met dc_code and agreement at every corner, and its sign-off
   still ended SIGNOFF FAIL, because both rows stood on the pending list and the sign-off fails a pending row under
   which nothing fails. The rows were taken off the list, and the .ci/run of d0c72ad, with no other change to what
   CI runs, exited 0 with SIGNOFF OPEN and the same figures (README, "Results").

Agreement of 9.47 % at tt
   Every figure of this note was taken after a fitted gain, which the bench no longer fits ("Agreement and DAC
   error" above).
   In the same CI run the model's integrator 1, replayed with the recorded input and sel, differed from the
   extracted transistors by 9.47 % of full scale RMS after a fitted gain of 1.014, against 2 %, while a 24-cycle
   trial of the bench (2026-12-23) gave 0.60 %. The cause is not found. Candidates are the instants at which
   the bench reads the input, sel and x1 over a slow sine, and x1's start-up state, which the bench takes from
   the cycle before the first judged one. The model half also runs every block simulation of the model bench,
   thresholds and integrator 2 included, where it needs only integrator 1's, which costs about 1.5 CPU minutes on
   the longest run of the sign-off.

   The .ci/run of 0ec0ab5 (2026-12-24, extracted integrator 1) gave 9.46 % after a fitted gain of 1.0136. Its agreement folder (the
   transistors' int1.txt and the replay's int1_x1.txt, read offline with the bench's own functions) shows the
   cause. From cycle to cycle the transistors' x1 moves 0.418 mV less than the model's, the same in every cycle:
   a least-squares fit of that step difference on a constant, the input, the number of units selected and x1
   leaves 0.045 mV RMS, and the terms other than the constant are negligible (0.00012 of the input, 0.0044 mV per
   unit, 0.0008 of x1). The replay runs integrator 1 open loop on the recorded sel, so this offset of the
   transistors' integrator adds up, to -103 mV by cycle 255, where the transistors' own loop cancels it through
   the codes. With a linear drift taken out of the difference the rest is 4.8 mV RMS, 0.69 % of full scale,
   within the 2 % of the row. Through Cs1/Cint1 = 1/4 the step offset is about -1.7 mV referred to the input, which is
   not in the model: it has no offset term for integrator 1. A block simulation does not show all of it. The
   model bench's settle deck at tt (the .ci/run's own deck on the extracted integrator 1, run again with x1 read at the end of each phi2,
   2026-12-24, 21.6 CPU s) holds integrator 1 for three cycles at full-scale input with no unit selected, where the
   measured units predict no step at all, and x1 moves -0.150 and -0.154 mV a cycle there, about a third of the
   loop's offset. The rest comes from something that only the whole circuit has; the clock block's edges,
   integrator 2's sampling switches and the bench's reference wiring are the candidates, none tried. An offset
   term taken from the settle deck alone would leave about two thirds of the drift, so none is built yet. The sine
   gain and SNDR rows do not depend on it.

   The same bench at ss and ff (extracted integrator 1), which CI leaves out, ran outside CI on a copy of the bench that simulates at every
   corner (`signoff sim signoff/snirot.toml agreement --corner ss,ff`, 2026-12-24 from 07:52 UTC, 35 CPU minutes
   a run with two other runs on the machine). It gave 9.00 % (fitted gain 1.0206) at ss and 8.93 % (1.0308) at
   ff, with sine gain errors of 0.090 % and 0.213 %. The step offset is -0.401 mV a cycle at ss and -0.376 mV at
   ff, and at ff the step also differs by -0.73 mV for each unit selected above four, a DAC gain the model's
   unit capacitors do not carry. With a linear drift taken out the differences are 0.61 % and 0.94 %.

   The cause was in the layout: the top plate topn picked up charge from the P side's booster while it floated
   (Integrator 1 layout, "Offset of -0.44 mV a cycle from the P booster"). With the top plates moved to their
   own tracks (the layout of e2b7c1a), the bench gave 0.86 % at tt after a fitted gain of 0.9993, with a sine gain
   error of 0.066 % (`signoff sim signoff/snirot.toml agreement --corner tt`, 2026-12-24 from 15:46 UTC, about
   41 CPU minutes for the transistor run and 2.3 for the model half's decks, on a machine where the settle bench
   takes 167 CPU s at tt through `signoff sim`, extraction included). The same bench on a copy that simulates at every corner gave 0.74 % at ss (gain
   1.0012) and 1.60 % at ff (gain 0.9960), with sine gain errors of 0.077 % and 0.019 %, run at the same time.
   Fitted as above, the step difference is now +0.028, +0.021 and +0.080 mV a cycle at tt, ss and ff, and its
   residual 0.043 to 0.045 mV RMS. At ff the transistors' step still differs by -0.71 mV for each unit selected
   above four, so their unit step is about 1.7 % larger than the model's 42.8 mV; its cause is not found, and
   adding that term to the replay did not lower the figure (2.1 %, read offline), so it is not the whole story. The model still has no offset term for integrator 1, and with the layout mended it needs none
   within the row.
   CI now runs the bench at every corner, on the extracted integrator 1. The .ci/run of da06fce (2026-12-25 from 09:29 UTC) gave 0.872, 0.720 and
   1.654 % at tt, ss and ff, each transistor run about 2,600 CPU s with the machine full.
   Without the fitted gain the `.ci/run` of 211aab4 (2026-12-25 from 18:53 UTC) gave 0.873, 0.721 and 1.699 % at
   tt, ss and ff, 0.045 points more at ff than the fitted figure of the earlier run on the same circuits.

Sign-off with the model's figures made right
   The `.ci/run` of 211aab4 on a clean clone with an empty HOME (2026-12-25 from 18:53 UTC, 8 cores, nothing else
   running) exited 0 after 76.8 minutes of wall time and 576.9 CPU minutes, with SIGNOFF OPEN for the modulator
   (only sndr open) and SIGNOFF PASS for integrator 1. Every transistor figure equals that of the `.ci/run` of
   da06fce. The model gave sndr of 78.52 to 79.22 dB at tt, 79.50 to 80.35 dB at ss and 77.49 to 77.94 dB at ff
   over samples 1 to 3 (78.32 to 79.30, 80.06 to 80.73 and 76.25 to 77.29 dB before), 78.77 dB for sndr_typical
   (79.46 dB before) and -112.92 dBFS for the worst dac_error of 20 samples (sample 18; -116.34 dBFS before, with
   the draws renormalised). The 27 model runs' block decks took 3,811 CPU s against 4,546 s before, and the
   agreement bench's model halves 32 to 35 s each against 134 to 148 s. The whole run took 121 CPU minutes less
   than that of da06fce, most of it in the whole-circuit runs (2,075 to 2,214 CPU s against 2,531 to 2,665 s), whose
   decks did not change, so the machine or its load differed; the settle bench took 96 CPU s just after the run
   against 113 s before that of da06fce.

Sign-off with the bias block's second p-well tie
   The `.ci/run` of 9bd60d7 on a clean clone with an empty HOME (2026-12-26 from 18:53 UTC, 8 cores, idle) exited 0
   after 74.1 minutes and 565.5 CPU minutes, with the same verdicts and every figure of the run of 211aab4 but tt
   sample 1 of the model (78.53 against 78.52 dB, dac_error -115.15 against -115.20 dBFS). 211aab4 and 1f071e7 run
   again through the model bench at tt on 2026-12-26 give 78.53 dB and -115.15 dBFS for that sample too, so the
   change is not the layout's; its cause was not found. The settle bench took 90 CPU s at tt just after the run.
