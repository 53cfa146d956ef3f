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

Status: SIGNOFF OPEN for the modulator (signoff/snirot.toml) and SIGNOFF PASS for integrator 1 (signoff/integrator1.toml) in the `.ci/run` of 9bd60d7. sndr is missed at every corner (77.49 dB worst, at ff, against 80), and the model fault, the quantizer's kickback and the other items of signoff/pending are open.

Set-up: `apt-get install -y make patch && make setup`. Run: `make modulator` (the whole circuit at typical) or
`make model`. Test: `make test`, which CI runs.

| verdict | meaning |
|---|---|
| SIGNOFF PASS | signed off |
| SIGNOFF OPEN | everything that failed is on signoff/pending, which CI prints |
| SIGNOFF FAIL | something failed that is not on signoff/pending |

## Results

Every figure below comes from one `.ci/run` on a clean clone of 9bd60d7 with an empty HOME (2026-12-26 from 18:53
UTC, an 8-core machine that ran nothing else), from each configuration's spec/values.csv and the benches' logs. It
exited 0. Integrator 1 is simulated from its extracted layout (capacitance only) in every bench of both
configurations, and the other blocks from their schematics with estimated wire loads. The model rows come from the
real-number model with parameters from block simulations at each run's corner and sample (the model's noise seed
is the sample's number, 1 without mismatch), and the DWA rows from the RTL and the routed DWA of the stock
OpenROAD flow. The per-corner tables are in the datasheet (doc/datasheet.rst).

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
| SNDR at -3 dBFS with DWA and mismatch (sndr), samples 1 to 3 | ≥ 80 dB | 78.53 to 79.22 dB, missed | 79.50 to 80.35 dB, missed in sample 1 | 77.49 to 77.94 dB, missed | model |
| SNDR at -3 dBFS, typical, stretch (sndr_typical) | ≥ 84 dB | 78.77 dB, missed | | | model |
| in-band DAC mismatch error at 3 sigma (dac_error) | ≤ -90 dBFS | -112.92 dBFS worst of samples 1 to 20 (sample 18) | | | model |
| model against transistors, integrator 1, no fitted gain (agreement) | ≤ 2 % | 0.873 % | 0.721 % | 1.699 % | model and extracted integrator 1 |
| DWA setup and hold slack at the flow's slow and fast corners, routing (dwa_setup, dwa_hold, dwa_route) | ≥ 0 ns, ≥ 0 ns, 0 | 41.64 ns, 0.233 ns, 0 violations | | | routed layout |
| DWA bench on the routed netlist (dwa_gate) | 0 | 0 | | | routed netlist in Icarus |

Integrator 1's configuration also passed DRC and LVS of integrator 1, the bias block and the boosted switch, and
caught its planted layout fault (a dummy unit left floating) in LVS. The planted circuit fault (OTA1 without its
nulling resistors) and the DWA fault (no pointer wrap) were caught too. The model's thresholds are those of the
latches behind a bench source, 0.05 to 0.5 dB of SNDR above those of the loop (pending list, model_thresholds).
The corner crossings, which CI does not run, are in the document Corner crossings (`make crossings`, 2026-12-24
23:14 UTC, on the circuits before the boost generators' new fingers). The datasheet curves were drawn by `make
datasheet` on 6d2d56d, whose circuits, benches and model are those of 9bd60d7 but for the bias block's layout
(a second p-well tie), which the settle curve's extraction holds; settle_int1 at tt on the extraction reads
0.0020 % in integrator 1's configuration in both the `.ci/run` of 211aab4 (the circuits of 6d2d56d) and that of
9bd60d7.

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
| real-number model | model (block simulations, then the model), agreement; model-loop-thresholds and noise-referral outside CI | sndr, sndr_typical (stretch), dac_error, agreement |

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
pytest measures every part of the three drawn cells' N+ active area against the kit's 20 um latch-up distance to a
p-well tie (tests/test_latchup.py, LU.b), which the kit's main deck checks only shape by shape.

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

The `.ci/run` of 9bd60d7 took 74.1 minutes of wall time and 565.5 CPU minutes (33,752 s user, 177 s system,
`/usr/bin/time` around it) on an 8-core machine that ran nothing else. Just after it (2026-12-26 20:20 UTC, idle)
the settle bench took 90 CPU s at tt through `signoff sim`, extraction included, so the run is worth about 380
settle-bench runs, against about 360 for the `.ci/run` of 211aab4 (576.9 CPU minutes where the bench took 96 s).
The 565.5 CPU minutes are 2.2 times the CPU budget (run_time) of 260 minutes, which stays on the pending list. The
nine modulator runs and the three agreement runs take 75 % of the CPU time.

| bench | runs in CI | CPU time of one run in the .ci/run of 9bd60d7 | in runs of the settle bench (90 s) |
|---|---|---|---|
| modulator (whole circuit, extracted integrator 1, 256 cycles) | 9 (three inputs at three corners; power shares the tt run) | 2,049 to 2,174 s | 22.8 to 24.2 |
| agreement (whole circuit with a sine, 256 cycles, then the model half) | 3 | 2,101 to 2,132 s for the transistor runs and 29 to 33 s for the model halves' block decks | 23.5 to 24.1 |
| startup (three copies of bias, OTA1 and OTA2, 6 us) | 3 | 526 to 567 s | 5.8 to 6.3 |
| settle (extracted integrator 1) | 3 in each configuration | 103 to 121 s | 1.1 to 1.3 |
| stability (both integrators, both networks) | 3 plus 3 for the planted fault | 84 to 145 s | 0.9 to 1.6 |
| latch (three latches, ramps of 1 mV a cycle) | 40 samples at ss | 19 to 22 s a sample, 824 s in all | 0.2 |
| clock | 3 | about 3 s | 0.03 |
| model (block simulations at the run's corner and sample, then 65,536 model cycles) | 27 | 126 to 147 s of block decks a run, 3,681 s in all (their own cpu_seconds.txt) | 1.4 to 1.6 |
| dwa_rtl, dwa_flow | 1 each, and 1 more dwa_rtl for its planted fault | about a minute together, not ngspice, not sampled | |

The CPU time of each ngspice run is the last sample of `ps` taken every 30 s during the run, so it reads up to half
a minute low, and the cores were shared by up to about 50 runs. `make model-loop-thresholds`, outside CI, adds
about 14 CPU minutes to one model run; in the sign-off it would add about 6 CPU hours over the 27 model runs.
Earlier runs and the options tried on the whole-circuit runs are in the design
notes ("Whole-circuit run time" and the notes after it).
