# Snirot

Snirot is a second-order, 9-level switched-capacitor delta-sigma modulator for the readout channel of a sensor chip,
in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It samples a ±0.7 V differential input at 10.24 MHz and shapes
its quantization noise out of an 80 kHz band (OSR 64). The eight unit capacitors of each side sample the input and
also form the feedback DAC, and data weighted averaging (DWA) rotates them so that their mismatch is first-order
shaped. The clock and the 0.95 V and 0.25 V references come from the bench.

```
            +------------------ sel[7:0] (DWA) <----------------------------+
            |                          |                                    |
 vin ->[ integrator 1 ]--x1-->[ integrator 2 ]--x2-->[ 8 latches on ladder ]--therm[7:0]--> DWA --+
        a1 = 0.25, OTA1         c2 = 2, d2 = 1          thresholds ±(2m+1)·43.75 mV              |
                                                                                                   v
 clk ->[ clock: phi1, phi2, phi1d, phi2d, dwa_clk ]    [ constant-gm bias ]                    codes
```

## Results

Every figure below was made by one run of `.ci/run` on a clean clone with an empty HOME, on 2026-12-24 from
19:41 UTC, of a revision that did not land and whose circuits, benches and sign-off files are those of e2b7c1a: its sign-off of both configurations, which ended SIGNOFF OPEN for signoff/snirot.toml
and SIGNOFF PASS for signoff/integrator1.toml (per-corner values from each run's spec/values.csv, the modulator's
post.log and the agreement bench's log), unless a row names another run. An earlier `.ci/run` that day of the same circuits and
benches, the first after the top-plate mend of the integrator 1 layout, gave the same figures to the last digit printed. That run ended SIGNOFF FAIL only because dc_code at ss with
vin = -0.5 had no figure (its run stopped in ngspice, Design notes, "Whole-circuit run stopped at ss, vin = -0.5"),
which now stands on the pending list. Integrator 1 is
simulated from its extracted layout (capacitance only) in every bench of both configurations, and the other blocks
from their schematics with estimated wire loads. In integrator 1's own configuration the bias block and the boosted
switch of the settling testbench are drawn and extracted too. The model rows come from the real-number model with
parameters from block simulations at each run's corner and sample, and the DWA rows from the RTL and the routed
DWA of the stock OpenROAD flow.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| integrator 1 settling error after 40 ns, own configuration (integrator1: settle_int1) | ≤ 0.05 % | 0.0084 % | 0.031 % | 0.0051 % | extracted |
| the same in the modulator configuration (settle_int1) | ≤ 0.05 % | 0.0086 % | 0.017 % | 0.0051 % | extracted integrator 1 |
| peak Vgs / Vgd of a boosted input switch (settle bench) | ≤ 1.1 × supply | 1.004 / 1.004 V | 1.011 / 1.002 V | 0.988 / 1.028 V | extracted integrator 1 |
| integrator 1 phase margin, worse network (pm_int1) | ≥ 55° | 72.0° | 74.6° | 68.8° | schematic |
| integrator 2 phase margin, worse network (pm_int2) | ≥ 55° | 62.1° | 62.0° | 58.5° | schematic |
| integrator 1 common-mode margin (cm_pm_int1) | ≥ 45° | 54.2° | 53.3° | 58.3° | schematic |
| integrator 2 common-mode margin (cm_pm_int2) | ≥ 45° | 68.8° | 71.7° | 62.3° | schematic |
| latch offset, worst of latches 0, 4, 7 over 40 samples (latch_offset) | < 40 mV | | 12.5 mV (sample 13) | | schematic |
| start-up, worst of three runs (startup) | ≤ 10 µs | 0.92 µs | 1.02 µs | 0.92 µs | schematic |
| mean code error at -0.5, 0, +0.5 of full scale (dc_code) | ≤ 1 % | 0.000 % (-0.5), 0.000 % (0), 0.000 % (+0.5) | no figure (the run stopped with 'timestep too small' at 3.23 us), 0.000 %, 0.000 % | 0.000 %, 0.000 %, 0.125 % | extracted integrator 1 |
| power from supply and references at vin = 0 (power) | ≤ 1.2 mW | 0.590 mW | | | extracted integrator 1 |
| sine gain error at -3 dBFS over 256 cycles (sine_gain) | ≤ 1 % | 0.066 % | | | extracted integrator 1 |
| DWA bench and reset test failures (dwa_rtl) | 0 | 0 | | | RTL in Icarus |
| non-overlap gap of phi1 and phi2 (clock_gap_min, clock_gap_max) | 1 to 3 ns | 1.61 to 1.79 ns | 2.29 to 2.59 ns | 1.29 to 1.41 ns | schematic |
| delay of phi1d and phi2d (clock_delay) | 0.5 to 1 ns | 0.71 to 0.76 ns | 0.85 to 0.90 ns | 0.64 to 0.67 ns | schematic |
| DWA clock to phi1 margin (dwa_margin) | ≥ 0.4 ns | 0.88 ns | 1.37 ns | 0.63 ns | schematic |
| SNDR at -3 dBFS with DWA and mismatch (sndr), samples 1 to 3 | ≥ 80 dB | 78.46 to 79.42 dB, missed (79.64 dB without mismatch, the stretch row's run) | 80.07 to 81.02 dB | 76.37 to 77.43 dB, missed | model |
| in-band DAC mismatch error at 3 sigma (dac_error) | ≤ -90 dBFS | -115.50 dBFS worst of samples 1 to 20 (sample 7) | | | model |
| model against transistors, integrator 1 (agreement) | ≤ 2 % | 0.86 % (9.46 % in the .ci/run of 0ec0ab5, before the top-plate mend, Design notes, "Agreement of 9.47 % at tt") | 0.74 %, outside CI | 1.60 %, outside CI | model and extracted integrator 1 |
| DWA setup and hold slack at the flow's slow and fast corners, routing (dwa_setup, dwa_hold, dwa_route) | ≥ 0 ns, ≥ 0 ns, 0 | 41.64 ns, 0.233 ns, 0 violations | | | routed layout |
| DWA bench on the routed netlist (dwa_gate) | 0 | 0 | | | routed netlist in Icarus |

Integrator 1's configuration also passed DRC and LVS of integrator 1, the bias block and the boosted switch, and
caught its planted layout fault (a dummy unit left floating) in LVS. The planted circuit fault (OTA1 without its
nulling resistors) and the DWA fault (no pointer wrap) were caught too. The corner crossings, which CI does not
run, are in the document Corner crossings. There every row is met at all six crossings (`make crossings`,
2026-12-24 23:14 UTC), and the rows that are not met or not built stand on signoff/pending with their reasons. Only SIGNOFF
PASS is signed off, so this revision is not: the modulator's sign-off ends SIGNOFF OPEN.

## Blocks

| block | file | what it is |
|---|---|---|
| integrator 1 | cells/integrator1.spice | OTA1, 2 × 8 units of 125 fF (input sampling and DAC), Cint1 = 4 pF per side, boosted input switches |
| OTA1 | cells/ota1.spice | fully differential two-stage Miller OTA, PMOS input, switched-capacitor CMFB |
| integrator 2 | cells/integrator2.spice | OTA2, Cx2, Cd2 and Cint2 of unit capacitors |
| OTA2 | cells/ota2.spice | fully differential two-stage Miller OTA, PMOS input, switched-capacitor CMFB on the output sources |
| boosted switch | cells/bootswitch.spice | clock-boosted NMOS switch for mid-rail nodes, and the shared boost generators (bootgate8, bootgate2, bootgate) |
| latch | cells/latch.spice | StrongARM with two input pairs and a set-reset latch |
| ladder | cells/ladder.spice | 32 rsil units from vrefp to vrefn |
| quantizer | cells/quantizer.spice | ladder and eight latches (level above the leaf cells) |
| clock | cells/clock.spice | non-overlapping phases, delayed phases and the DWA clock |
| bias | cells/bias.spice | constant-gm reference with start-up |
| modulator | cells/modulator.spice | the whole circuit (level above the leaf cells) |
| DWA | rtl/dwa.sv | pointer register and rotator, run in ngspice through d_cosim and Verilator |
| real-number model | model/snirot_model.sv | both integrators with their gain curves, settling and noise, the quantizer's eight thresholds and the sixteen units, around rtl/dwa.sv (Verilator); its parameters come from block simulations (benches/model_params.py) |

## Benches and rows

| block | benches | rows |
|---|---|---|
| integrator 1 (drawn) | settle, stability, startup, modulator, agreement | settle_int1 (both configurations), pm_int1, cm_pm_int1, startup, dc_code, power, sine_gain |
| OTA1 | stability, startup, settle | pm_int1, cm_pm_int1, startup |
| integrator 2 and OTA2 | stability, startup, modulator, agreement | pm_int2, cm_pm_int2, startup, dc_code |
| boosted switch | settle (peak Vgs and Vgd of one input switch), stress (every boosted switch, corner crossings only) | switch_stress (corner crossings, outside CI) |
| latch and ladder | latch, modulator | latch_offset, dc_code |
| clock | clock, modulator | clock_gap_min, clock_gap_max, clock_delay, dwa_margin, dc_code |
| bias | startup and every bench that biases an OTA | startup |
| DWA | dwa_rtl, modulator (through d_cosim) | dwa_rtl, dc_code |
| DWA, routed | dwa_flow (stock OpenROAD flow, slow and fast Liberty) | dwa_setup, dwa_hold, dwa_route, dwa_gate |
| real-number model | model (block simulations, then the model), agreement | sndr, sndr_typical (stretch), dac_error, agreement |

## Layout

Integrator 1 is drawn. `make build` runs layout/integrator1.py, which writes build/layout/integrator1.gds from the
kit's PCells and standard cells, and `make layout-picture` redraws doc/integrator1_layout.png from it. The devices
stand in rows, each over M3 tracks of its own nets, and M4 spines on the left join the rows and carry the ports.
From the bottom up the cell holds the unit switches and drivers, the DAC array (4 x 4 units in columns P N N P
inside a ring of dummies), the top-plate switches with the two input boost generators, OTA1 in three rows (signal
path, bias, CMFB) and Cint1 (2 x 32 units). Top plates and summing nodes run on TopMetal1 over the M5 bottom
plates, and the reference-switch gate lines stay in the bottom row, so the two never share a metal or a channel.
`signoff run signoff/integrator1.toml` checks DRC and LVS, extracts the cell and runs the settling testbench on
the extraction, and signoff/snirot.toml simulates the same extraction wherever a bench uses integrator 1. The bias
block and the boosted switch are drawn as well (layout/bench_cells.py), only because the settling testbench holds
them and the row is judged on extracted netlists alone. The modulator configuration still simulates their schematics.

The layout script draws through KLayout's Python module (klayout.db), which the tool Python ($PYTHON_EXE) holds
together with the kit's PCells, in place of gdstk, which it does not hold.

![integrator 1](doc/integrator1_layout.png)

## Set-up and use

Two commands set up a fresh machine of this kind (ngspice, Icarus, Verilator, Yosys and `signoff` are already
installed there):

    apt-get install -y make patch
    make setup

`make help` lists the targets. `make check` builds the DWA library and the layout, regenerates the gm/ID tables,
checks the d_cosim path and runs pytest, without the sign-off. `make modulator` runs the whole modulator on transistors at typical with a DC input of half scale and prints its
codes and power. `make test`, the test command that CI runs, is `make check` followed by the whole sign-off of
both configurations, `signoff run signoff/snirot.toml` and `signoff run signoff/integrator1.toml`. `make crossings`
runs each block's shortest bench at the corner crossings (outside CI), and `make dwa-flow` the DWA through the
stock OpenROAD flow into build/flow. `make model` runs the real-number model on its hand-written typical
parameters, and `make datasheet` redraws the curves of the datasheet (doc/datasheet.rst) from one model run,
the settle bench and the stability bench at tt. The project needs the `signoff` command, which judges every row of the
specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which CI prints.

## Run times

The `.ci/run` of 2026-12-24 19:41 UTC named under Results took 98.6 minutes of wall time and 660 CPU minutes
(39,400 s user, 191 s system, `/usr/bin/time` around it) on an 8-core machine on which the settle bench takes 177
CPU seconds at tt through `signoff sim`, extraction included (21:23 UTC the same day, one other run on the
machine). The machine was not idle: for the run's first 40 minutes two design-note studies ran up to five decks
beside it, and one single-thread whole-circuit run went on throughout, so the wall time reads high and the CPU
time somewhat high. The earlier `.ci/run` that day, with the same circuits and benches, took 81.7 minutes and 612 CPU
minutes (36,538 s user, 179 s system) with fewer runs beside it, on a machine where the settle bench took 167
CPU seconds at tt, measured the same day beside other runs. That is 2.35 and 2.54 times the CPU budget
(run_time) of 260 minutes. The ss run at vin = -0.5 stops after about 6 CPU minutes, so it adds little.
The paragraphs below describe earlier runs.

The `.ci/run` of revision 0ec0ab5 (the whole-circuit decks with xtrtol 3 and KLU) took 85.0
minutes of wall time and 552 CPU minutes (32,918 s user, 202 s system, `/usr/bin/time` around it) on an 8-core
machine on which the settle bench takes 133 CPU seconds at tt (`signoff sim`, 05:58 UTC the same day, idle
machine). Its modulator sign-off spent 4,930 s in the spec check, and the nine modulator runs and the agreement
run each took 79 to 81 minutes of wall time. Three single-thread whole-circuit runs made for the design notes
shared the machine: for its first 27 minutes each held a core of its own, and after that two of them ran at the
lowest priority, so the wall time reads high and the CPU time a little high. The CPU budget (run_time) of 260
minutes is missed by 2.1 times. On the machine of the c6d8b68 run below (settle bench 202 CPU s, about 1.5 times
slower) the same CPU time would fill 8 cores for about 105 minutes, close to CI's 120. The landing CI of
663158b, which still had the earlier options, did not finish within CI's 7200 s; its modulator spec check alone
took 7118 s. One 256-cycle modulator run at tt, vin = 0.5, took 2,342 CPU s (39 minutes, `signoff sim` beside
that .ci/run), against the target of 15. A change that adds a whole-circuit run adds about 39 CPU minutes at this
machine's speed.

A second `.ci/run`, on a clean clone of revision c6d8b68 (the model, the DWA flow and the agreement bench's model
half added, 14 sign-off threads) on 2026-12-23 from 22:00 UTC, ran on a machine on which the extracted settle bench
takes 202 CPU seconds at tt in the modulator configuration (23:54 UTC, beside nine whole-circuit runs), against 129
on the machine below, so about 1.5 times slower. There the nine modulator runs took about 70 CPU minutes each and
did not start until 25 minutes into the sign-off, because the sign-off starts runs in the order of the locked rows
and the 27 model runs (2 to 3 CPU minutes each) and the 40 latch samples come first. It ended with exit 0 (SIGNOFF OPEN for
signoff/snirot.toml, SIGNOFF PASS for signoff/integrator1.toml) after 123 minutes of wall time, longer than CI's
120, and 943 CPU minutes (56,395 s user, 205 s system, `/usr/bin/time`). The transistor figures under Results
still come from the run of 128f393 below. Since then every run starts at
once (`-j 100`) and the benches' time limits allow for the shared cores. That change was not run in full. At this
machine's speed the whole run holds about 940 CPU minutes, so on 8 cores it can't end much before 115 minutes, and
the CPU budget (run_time) is missed by more than three times.

The whole `.ci/run` of revision 128f393 took 88.5 minutes of wall time and 607 minutes of CPU (36,404 s user,
61 s system, by `/usr/bin/time` around it) on an 8-core machine on which the settle bench takes 70 CPU seconds at tt
(69.8 s on the schematic, the same machine, 2026-12-23 at 11:57 while it was idle). That is 2.3 times the CPU budget
of 260 minutes, and on 4 cores it would take about 150 minutes, past CI's 120, so the budget is missed and stands
on the pending list (run_time). For its first 55 minutes the same machine also ran the crossings (three runs at a
time), which is counted in neither figure but slowed the wall time. The nine modulator runs and the agreement run
make about 85 % of the CPU time. Their sign-off now has `minutes = 170`, twice their wall time in the run of 0ec0ab5.

| bench | runs in CI | CPU time of one run at tt | wall time of one run in CI |
|---|---|---|---|
| modulator (whole circuit, extracted integrator 1, 256 cycles) | 9 (three inputs at three corners; power shares the tt run) | 39 minutes with xtrtol 3 and KLU (2,342 s at vin = 0.5, `signoff sim` beside the .ci/run of 0ec0ab5, settle bench 133 CPU s on that machine); in the .ci/run of 2026-12-24 19:41 UTC the eight runs that did not stop had 43.6 to 44.6 CPU minutes at 86 minutes into it, not yet ended (ps, machine shared as said above); before that change about 51 minutes in the run of 128f393 (45.7 at 68 of its 76.5 minutes of wall time, read with ps); about 72 in the run of c6d8b68 on the slower machine (ps, 2026-12-24 00:00) | 79 to 81 minutes in the run of 0ec0ab5; 75 to 77 in that of 128f393; about 96 in the run of c6d8b68, started 25 minutes into its sign-off |
| agreement (whole circuit with a sine, 256 cycles, then the model half) | 1 (tt; at ss and ff it stops at once) | about 43 minutes on the layout of e2b7c1a (41 CPU minutes for the transistor run and 2.3 for the model half's decks, `signoff sim` at tt on 2026-12-24 with two other runs on the machine for its first 20 minutes, on a machine where the settle bench took 167 CPU s at tt); before, about 35 minutes with xtrtol 3 and KLU (4,180 CPU s for the two runs at ss and ff made outside CI with `signoff sim` on 2026-12-24, two other runs on the machine); before that change about 52 minutes (49.3 at 76 of its 80 minutes, ps) before the model half; in the run of c6d8b68 its transistor run had 68 CPU minutes at 91 minutes of wall time (ps), and the model half adds its block simulations (2 to 3 CPU minutes) | 81 minutes in the run of 0ec0ab5; 80 in that of 128f393; about 105 in the run of c6d8b68 |
| startup (three copies of bias, OTA1 and OTA2, 6 us) | 3 | 8.6 minutes (schematic, before OTA2's new CMFB) | 44 minutes in the run of 0ec0ab5 (`minutes = 90`), 17 in that of 128f393 |
| settle (extracted integrator 1) | 3 in each configuration | 177 s (modulator configuration, `signoff sim` at tt beside one other run, 2026-12-24 21:23 UTC, the layout of e2b7c1a); 129 s and 134 s (modulator and integrator 1's configurations, before that layout) | a few minutes |
| stability (both integrators, both networks) | 3 plus 3 for the planted fault | 119 s | about 2 minutes for the fault reruns |
| latch (three latches, slow ramps) | 40 samples at ss | 37 seconds a sample (before this revision) | 1 to 1.5 minutes a sample |
| clock | 3 | 7 seconds | seconds |
| integrator 1 sign-off (DRC, LVS, extraction, three settle runs, the layout fault) | 1 | 435 s in all (`-j 3`) | 11.5 minutes for its spec check |
| dwa_rtl | 1 plus 1 for the planted fault | seconds | seconds |
| model (block simulations at the run's corner and sample, then 65,536 model cycles) | 27 (nominal and 20 samples at tt, 3 samples at ss and at ff) | 2.1 to 3.3 minutes (44.5 and 68.4 CPU minutes for 21 runs at tt, eight at a time, `signoff sim`, 2026-12-23, before and after the threshold decks moved to the sign-off options); in the .ci/run of 0ec0ab5 the block decks of all 27 runs and of the agreement run took 76.3 CPU minutes together (their own cpu_seconds.txt records) | a few minutes |
| dwa_flow (the OpenROAD flow on two cores, both DWA testbenches on the routed netlist) | 1 | 58 s (46 s user, 12 s system) | 48 s idle; `minutes = 20`, because in CI it shares the cores with the whole-circuit runs |

The CPU times of one run were taken with `/usr/bin/time` around `signoff sim` on 2026-12-23 on the same machine,
which carried 8 to 16 other runs then, so they can read up to about 10 % high. The startup figure is from the bench
of this revision before OTA2's CMFB changed, the stability figure after. The schematic modulator run of revision 2a23e9e took 38.4
CPU minutes at tt, so the extracted integrator 1 costs about a third more. Shortening the start-up bench from 16 to
6 us saved about 17 CPU minutes a run. Looser digitizing options for the whole-circuit runs that saved about half
stopped some run with 'timestep too small', and those that finished saved a tenth to a fifth (Design notes, "Whole-circuit run time, digitizing options").
Since 2026-12-24 the whole-circuit decks set xtrtol 3 and KLU, which with the 1 ns step limit that they keep took
a 32-cycle run at tt from 459.7 to 316.3 CPU seconds (two threads each, both at once on an idle machine), a ratio
of 0.69; xtrtol 5 and 7 stopped runs at ff with 'timestep too small' (Design notes, "Whole-circuit run time,
XSPICE truncation tolerance"). Against the sign-off options (Gear, reltol 1e-4), whose 256-cycle modulator and
agreement runs took 8,767 and 8,750 CPU seconds at tt, xtrtol 3 moved power, sine gain and x1 by less than the
accuracy check allows, and dc_code by one level in one of 200 cycles, more than it allows (same design note).
The other CPU times in the table were measured on earlier revisions, as said above, and not again for this
change, whose decks of those benches are unchanged. The wall times of the run of 0ec0ab5 are its own.
