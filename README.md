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

Every figure below was made by one run of `.ci/run` on a clean clone of da06fce with an empty HOME, on
2026-12-25 from 09:29 UTC, on an 8-core machine that ran nothing else, unless a row names another run. Its
circuits, benches and sign-off configurations are those of this revision; only the pending list and documents
differ. signoff/integrator1.toml ended SIGNOFF PASS. signoff/snirot.toml ended SIGNOFF FAIL, and the only items
that failed outside the pending list were the pending rows of dc_code and agreement themselves: both rows were
met at every corner, and the sign-off fails a pending row under which nothing fails. Both rows are now off the
list. sndr, the only binding row still missed, stays on it.
Per-corner values come from each run's spec/values.csv, the modulator's run logs and the agreement bench's log.
Integrator 1 is simulated from its extracted layout (capacitance only) in every bench of both configurations,
and the other blocks from their schematics with estimated wire loads. In integrator 1's own configuration the
bias block and the boosted switch of the settling testbench are drawn and extracted too. The model rows come from
the real-number model with parameters from block simulations at each run's corner and sample, and the DWA rows
from the RTL and the routed DWA of the stock OpenROAD flow.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| integrator 1 settling error after 40 ns, own configuration (integrator1: settle_int1) | ≤ 0.05 % | 0.0020 % | 0.0078 % | 0.0008 % | extracted |
| the same in the modulator configuration (settle_int1) | ≤ 0.05 % | 0.0018 % | 0.0078 % | 0.0008 % | extracted integrator 1 |
| peak Vgs / Vgd of a boosted input switch (settle bench, modulator configuration) | ≤ 1.1 × supply | 0.991 / 0.996 V | 1.003 / 1.002 V | 0.977 / 1.012 V | extracted integrator 1 |
| integrator 1 phase margin, worse network (pm_int1) | ≥ 55° | 76.0° | 78.9° | 72.0° | schematic |
| integrator 2 phase margin, worse network (pm_int2) | ≥ 55° | 62.7° | 62.0° | 56.6° | schematic |
| integrator 1 common-mode margin (cm_pm_int1) | ≥ 45° | 69.0° | 69.2° | 69.0° | schematic |
| integrator 2 common-mode margin (cm_pm_int2) | ≥ 45° | 68.8° | 71.7° | 62.3° | schematic |
| latch offset, worst of latches 0, 4, 7 over 40 samples (latch_offset) | < 40 mV | | 12.9 mV (sample 13) | | schematic |
| start-up, worst of three runs (startup) | ≤ 10 µs | 1.02 µs | 1.02 µs | 1.02 µs | schematic |
| mean code error at -0.5, 0, +0.5 of full scale (dc_code) | ≤ 1 % | 0.125 %, 0.125 %, 0.125 % | 0.000 %, 0.000 %, 0.000 % | 0.000 %, 0.125 %, 0.000 % | extracted integrator 1 |
| power from supply and references at vin = 0 (power) | ≤ 1.2 mW | 0.647 mW | | | extracted integrator 1 |
| sine gain error at -3 dBFS over 256 cycles (sine_gain) | ≤ 1 % | 0.068 % | | | extracted integrator 1 |
| DWA bench and reset test failures (dwa_rtl) | 0 | 0 | | | RTL in Icarus |
| non-overlap gap of phi1 and phi2 (clock_gap_min, clock_gap_max) | 1 to 3 ns | 1.61 to 1.79 ns | 2.29 to 2.59 ns | 1.29 to 1.41 ns | schematic |
| delay of phi1d and phi2d (clock_delay) | 0.5 to 1 ns | 0.71 to 0.76 ns | 0.85 to 0.90 ns | 0.64 to 0.67 ns | schematic |
| DWA clock to phi1 margin (dwa_margin) | ≥ 0.4 ns | 0.88 ns | 1.37 ns | 0.63 ns | schematic |
| SNDR at -3 dBFS with DWA and mismatch (sndr), samples 1 to 3 | ≥ 80 dB | 78.32 to 79.30 dB, missed | 80.06 to 80.73 dB | 76.25 to 77.29 dB, missed | model |
| SNDR at -3 dBFS, typical, stretch (sndr_typical) | ≥ 84 dB | 79.46 dB, missed | | | model |
| in-band DAC mismatch error at 3 sigma (dac_error) | ≤ -90 dBFS | -116.34 dBFS worst of samples 1 to 20 (sample 6) | | | model |
| model against transistors, integrator 1 (agreement) | ≤ 2 % | 0.872 % | 0.720 % | 1.654 % | model and extracted integrator 1 |
| DWA setup and hold slack at the flow's slow and fast corners, routing (dwa_setup, dwa_hold, dwa_route) | ≥ 0 ns, ≥ 0 ns, 0 | 41.64 ns, 0.233 ns, 0 violations | | | routed layout |
| DWA bench on the routed netlist (dwa_gate) | 0 | 0 | | | routed netlist in Icarus |

Integrator 1's configuration also passed DRC and LVS of integrator 1, the bias block and the boosted switch, and
caught its planted layout fault (a dummy unit left floating) in LVS. The planted circuit fault (OTA1 without its
nulling resistors) and the DWA fault (no pointer wrap) were caught too. The corner crossings, which CI does not
run, are in the document Corner crossings. There every row is met at all six crossings (`make crossings`,
2026-12-24 23:14 UTC, on the circuits before the boost generators' new fingers), and the rows that are not met or
not built stand on signoff/pending with their reasons. Only SIGNOFF PASS is signed off, so this revision is not.
A `.ci/run` of d0c72ad, the revision with dc_code and agreement off the pending list and no other change to what
CI runs, on a clean clone with an empty HOME (2026-12-25 from 11:02 UTC, the same machine, nothing else running),
exited 0 with SIGNOFF OPEN for signoff/snirot.toml (only sndr open) and SIGNOFF PASS for signoff/integrator1.toml,
and every figure of both configurations' values.csv equal to those of the run of da06fce. It took 92.4 minutes of
wall time and 695.9 CPU minutes (41,547 s user, 205 s system). Later revisions change only documents, the
texts of pending rows and one comment in cells/modulator.spice.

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
| real-number model | model/snirot_model.sv | both integrators with their gain curves, settling, white noise and integrator 1's in-band flicker noise, the quantizer's eight thresholds and the sixteen units, around rtl/dwa.sv (Verilator); its parameters come from block simulations (benches/model_params.py) |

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
parameters, `make model-loop-thresholds` runs the model bench with its thresholds searched in the loop (about 14
CPU minutes more than the sign-off's search, outside CI), `make noise-referral` checks the noise referral of
integrator 1 in a transient (outside CI), and `make datasheet` redraws the curves of the datasheet (doc/datasheet.rst) from one model run,
the settle bench and the stability bench at tt. The project needs the `signoff` command, which judges every row of the
specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which CI prints.

## Run times

The `.ci/run` of da06fce named under Results took 92.0 minutes of wall time and 698.2 CPU minutes (41,698 s user,
193 s system, `/usr/bin/time` around it) on an 8-core machine that ran nothing else. On the same machine just
before it (2026-12-25 09:25 UTC, idle) the settle bench took 113 CPU seconds at tt through `signoff sim`, extraction
included, on this revision's layout, and 185 CPU seconds on the layout of 1566ca7, whose boost generators had one
finger a switch. Measured by the older bench, which is also the one that the earlier runs below were measured by,
the run is worth about 227 settle-bench runs (698.2 minutes at 185 s), against about 238 for the `.ci/run` of
1566ca7 (619.7 minutes at 156 s), although it makes two whole-circuit runs more: the agreement bench now simulates
at ss and ff as well. Measured by this revision's bench it is worth about 370. That is 2.7 times the CPU budget
(run_time) of 260 minutes, which stays on the pending list, and on 4 cores the same CPU time would take at least
175 minutes, past CI's 120. The nine modulator runs and the three agreement runs make 74 % of the CPU time, the
block decks of the 27 model runs and of the agreement's model halves 12 %. A change that adds one 256-cycle
whole-circuit run adds about 43 CPU minutes at this machine's speed, about 14 runs of the older settle bench.
Everything but the twelve whole-circuit runs took about 180 CPU minutes, so the 260-minute budget leaves those
runs about 80 minutes, under 7 minutes each; even at the 15-minute target for one run, the whole would take about
360 minutes with the rest as it is.

| bench | runs in CI | CPU time of one run in the .ci/run of da06fce | in runs of this revision's settle bench (113 s) |
|---|---|---|---|
| modulator (whole circuit, extracted integrator 1, 256 cycles) | 9 (three inputs at three corners; power shares the tt run) | 2,531 to 2,665 s (2,561 to 2,665 s at tt) | 22.3 to 23.5 |
| agreement (whole circuit with a sine, 256 cycles, then the model half) | 3 | 2,572 to 2,620 s for the transistor runs and 134 to 148 s for the model halves' block decks | 23.9 to 24.4 |
| startup (three copies of bias, OTA1 and OTA2, 6 us) | 3 | 678 to 715 s (701 s at tt) | 6.0 to 6.3 |
| settle (extracted integrator 1) | 3 in each configuration | 138 to 142 s in the modulator configuration, 141 to 158 s in integrator 1's | 1.2 to 1.4 |
| stability (both integrators, both networks) | 3 plus 3 for the planted fault | 116 to 182 s (128 s at tt); 120 to 180 s with the fault | 1.0 to 1.6 |
| latch (three latches, ramps of 1 mV a cycle) | 40 samples at ss | 22 to 25 s a sample, 960 s in all | 0.2 |
| clock | 3 | 3 s | 0.03 |
| model (block simulations at the run's corner and sample, then 65,536 model cycles) | 27 | 155 to 182 s of block decks a run, 4,546 s in all (their own cpu_seconds.txt); the model itself runs in Verilator in seconds | 1.4 to 1.6 |
| dwa_rtl, dwa_flow (OpenROAD on two cores, both DWA testbenches on the routed netlist) | 1 each, and 1 more dwa_rtl for its planted fault | about a minute together, not ngspice, not sampled | |

The CPU time of each ngspice run is the last sample of `ps` taken every 30 s during the `.ci/run`, so it reads up
to half a minute low, and the cores were shared by up to about 50 runs, so a run alone takes less: the settle
bench's three runs in the modulator configuration read 138 to 142 s there against 113 s alone, and a modulator
run at tt with vin = 0.5 took 2,087 CPU s with eight runs on the machine (Design notes, "Whole-circuit run
stopped at tt, vin = 0.5").

Against the `.ci/run` of 1566ca7 the boost generators' wider fingers took a 32-cycle modulator run from 281 to
238 CPU s when both ran beside few others, and the settle bench from 185 to 113 s (Integrator 1 layout, "Boost
generators cost a third of the extracted transistors"); the latch bench's coarser ramp halved its time (Design
notes, "Whole-circuit run time, levers measured on 32 cycles"). The modulator runs still read about the same
2,500 to 2,700 s in both runs, most likely because twelve whole-circuit runs shared the 8 cores where ten had,
and because the machine was slower: the same settle bench on the same layout took 185 s this time against 156 s then.
A `.ci/run` of 06f5be4 (the sources of 1566ca7 with Gear integration in the whole-circuit decks, 2026-12-25 from
04:51 UTC, the same machine, nothing else running) took 97.0 minutes of wall time and 737.6 CPU minutes, stopped
another modulator run and made each whole-circuit run about 22 % dearer, so the decks stayed trapezoidal (Design
notes, "Whole-circuit run stopped at tt, vin = 0.5"). Earlier runs, as ratios to the settle bench of their own
layout on their own machines: the `.ci/run` of 0ec0ab5 (2026-12-24, the first with xtrtol 3 and KLU in the
whole-circuit decks) took 552 CPU minutes and 85 minutes of wall time where the settle bench took 133 CPU s, about
249 settle-bench runs; that of the sources of e2b7c1a (2026-12-24 19:41 UTC, machine shared with other studies)
660 CPU minutes and 99 minutes where it took 177 s, about 224; that of c6d8b68 (2026-12-23) 943 CPU minutes and
123 minutes where it took 202 s, about 280. xtrtol 3 and KLU took a 32-cycle run at tt to 0.69 of its CPU time;
xtrtol 5 and 7 stopped runs at ff, xtrtol 7 stopped runs at tt and ff again with the DWA bridge band, and every
looser option tried that saved much stopped some run (Design notes, "Whole-circuit run time, digitizing options"
and "Whole-circuit run time, XSPICE truncation tolerance"). Against the sign-off options (Gear, reltol 1e-4),
whose 256-cycle modulator and agreement runs took 8,767 and 8,750 CPU seconds at tt on the machine of the run of
0ec0ab5, xtrtol 3 moved power, sine gain and x1 by less than the accuracy check allows, and dc_code by one level
in one of 200 cycles, more than it allows (same design note). Every bench's `minutes` is at least twice its wall
time in the run of 0ec0ab5; the modulator and agreement runs took about 85 minutes of wall time in the run of
da06fce, against their `minutes = 170`.
