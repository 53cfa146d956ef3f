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

RESULTS_TABLE

## Blocks

| block | file | what it is |
|---|---|---|
| integrator 1 | cells/integrator1.spice | OTA1, 2 × 8 units of 125 fF (input sampling and DAC), Cint1 = 4 pF per side, boosted input switches |
| OTA1 | cells/ota1.spice | fully differential two-stage Miller OTA, PMOS input, switched-capacitor CMFB |
| integrator 2 | cells/integrator2.spice | OTA2, Cx2, Cd2 and Cint2 of unit capacitors |
| OTA2 | cells/ota2.spice | the OTA1 topology, scaled down |
| boosted switch | cells/bootswitch.spice | clock-boosted NMOS switch for mid-rail nodes |
| latch | cells/latch.spice | StrongARM with two input pairs and a set-reset latch |
| ladder | cells/ladder.spice | 32 rsil units from vrefp to vrefn |
| quantizer | cells/quantizer.spice | ladder and eight latches (level above the leaf cells) |
| clock | cells/clock.spice | non-overlapping phases, delayed phases and the DWA clock |
| bias | cells/bias.spice | constant-gm reference with start-up |
| modulator | cells/modulator.spice | the whole circuit (level above the leaf cells) |
| DWA | rtl/dwa.sv | pointer register and rotator, run in ngspice through d_cosim and Verilator |

## Set-up and use

Two commands set up a fresh machine of this kind (ngspice, Icarus, Verilator, Yosys and `signoff` are already
installed there):

    apt-get install -y make patch
    make setup

`make modulator` runs the whole modulator on transistors at typical with a DC input of half scale and prints its
codes and power. `make test` builds the DWA library for ngspice, runs the pytest tests and then the whole sign-off,
`signoff run signoff/snirot.toml`. The project needs the `signoff` command, which judges every row of the
specification at its corners. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which CI prints.

RUN_TIMES
