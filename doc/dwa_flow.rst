DWA flow
========

The DWA (rtl/dwa.sv) is taken from RTL to a routed block by the stock OpenROAD flow scripts of the kit's
machine ($FLOW_HOME, platform ihp-sg13g2). flow/config.mk and flow/dwa.sdc hold everything that is ours, and
flow/dwa_flow.sh runs the flow from scratch into a build folder (build/flow for `make dwa-flow`, a folder of its
own for the sign-off). Yosys reads the SystemVerilog through slang, and ABC maps for area, because the 97.7 ns
period leaves the logic almost idle. That gives 133 cells (1241 um²) in place of 236 when mapping for speed, and
meets the design target of fewer than 150 cells.

The flow repairs and times two Liberty corners together. Both lie beyond the specification's temperature range,
the slow one on the hot side and the fast one on the cold side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Supply
     - Temperature
   * - slow
     - sg13g2_stdcell_slow_1p08V_125C
     - 1.08 V
     - 125 C
   * - fast
     - sg13g2_stdcell_fast_1p32V_m40C
     - 1.32 V
     - -40 C

A few settings differ from the platform's defaults. The clock tree keeps at most 8 sinks per cluster with a
buffer distance of 100 um, because the library's fanout limit of 8 binds the tree too. The platform's routing
tracks miss the cells' grid, so the script writes run-time copies of the track and global-routing files into the
build folder, with pitches of 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5 and a layer adjustment of 0.3. The
fill takes no decap cells. The stock power grid needs a core of about 54 um for its TopMetal1 straps, so the
utilization is 35 % and the die is 94.5 um square. Hold repair works to a margin of 0.1 ns.

Constraints
-----------

The DWA clock (clk) rises as phi2d falls, once every modulator period, and every time below counts from that
edge. The latches decide as phi1 rises, and phi1 is started from dwa_clk itself, so a new therm value can't
arrive before the DWA margin has passed. The latest value arrives one latch decision after the margin at the
slow corner. sel must have settled before phi2d rises, when the DAC reference switches close, and it may change
once phi2d has fallen.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Where it comes from
   * - clock period
     - 97.65625 ns
     - 10.24 MHz modulator clock
   * - therm input delay, max
     - 5.663 ns
     - DWA margin at ss (1.370 ns, clock bench) plus the decision time at ss with 0.5 to 1 mV of overdrive
       (4.293 ns, latch bench, nominal sample)
   * - therm input delay, min
     - 0.631 ns
     - DWA margin at ff (clock bench)
   * - sel and pointer output delay, max
     - 47.626 ns
     - phi2d rises 50.03 ns after the DWA clock at ff (clock bench)
   * - sel and pointer output delay, min
     - 0.135 ns
     - phi2d falls 0.135 ns before the DWA clock at ff (clock bench)
   * - output load
     - 10 fF
     - one sg13g2_buf_2 (2.6 fF) and its wire
   * - derate
     - 0.95 early, 1.05 late
     - on-chip variation
   * - rst_n
     - not timed
     - released once by the benches, about 10 ns ahead of the first DWA clock edge (no synchroniser)

The clock and latch figures are from the schematics, run on 2026-12-23 with `signoff sim signoff/snirot.toml
clock --corner ss`, the same at ff, and `signoff sim signoff/snirot.toml latch --corner ss --samples 0`. The ff
margin is the smallest of the three sign-off corners. The corner crossings give at least 0.59 ns (Corner
crossings, "Results") and the specification's row allows 0.4 ns, but the therm paths hold by 0.79 ns at the fast
corner (OpenSTA on the final database, the run below), so they would hold even if new values arrived with the
clock edge.

Checks
------

The bench dwa_flow runs the flow and reads its final stage, which extracts the routed layout with OpenRCX and
times it with the derate of the SDC. A hook of the final report writes the worst setup and hold path of each
corner, and the bench takes the worse corner of each and checks both against the flow's own final metrics. The
routing figure is the violation count of the last detailed-routing pass, which the routing metrics, the routing
log and the DRC report must all agree on. The routed netlist (6_final.v) then runs through both DWA testbenches
(the self-checking bench of 1006 vectors and the reset test that fails on any unknown output) in Icarus with the
kit's standard-cell Verilog models. Icarus ignores the models' timing, so this checks the netlist's logic only.

Results
-------

The figures come from the routed layout with the flow's extraction, run by `signoff sim signoff/snirot.toml
dwa_flow` on 2026-12-23 at 20:46 UTC. A run of `make dwa-flow` just before it gave the same slacks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst path
   * - setup_slack_ns (dwa_setup)
     - 41.64 ns
     - at least 0
     - slow corner, therm[1] to sel[5]
   * - hold_slack_ns (dwa_hold)
     - 0.233 ns
     - at least 0
     - fast corner, pointer[2] to itself
   * - route_violations (dwa_route)
     - 0
     - 0
     -
   * - gate_failures (dwa_gate)
     - 0
     - 0
     -

therm reaches sel in 2.73 ns at the slow corner with the derate, against the design target of 10 ns. The block
holds 158 instances (the 133 logic cells, port and repair buffers and the clock tree) in a core of 57.9 um
square at 42 % utilization. Routing needed four passes and the antenna check found no violation.

The bench took 57.7 s of CPU (46.2 s user, 11.5 s system) and 47.7 s of wall time, and `make dwa-flow` alone
62.4 s of CPU and 52 s of wall time, both on two cores by `/usr/bin/time`. The GDS that the flow writes is not
checked by DRC or LVS, and the modulator's benches still simulate the RTL through d_cosim, not the routed
netlist.
