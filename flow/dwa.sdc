# DWA timing at the modulator's clock

# The DWA clock rises as phi2d falls, once every modulator period (10.24 MHz). Edges below count from
# that rise. Figures from the clock bench and the latch bench are on the schematic, 2026-12-23.
set period 97.65625
create_clock -name dwa_clk -period $period [get_ports clk]

# therm
# The latches decide as phi1 rises, dwa_margin after the DWA clock. The latest decision is the margin
# at ss (clock bench, 1.370 ns) plus the decision time at 0.5 to 1 mV overdrive at ss (latch bench,
# nominal sample, 4.293 ns). The earliest change is the margin at ff (clock bench, 0.631 ns), with no
# decision time added.
set therm_ports [get_ports therm*]
set_input_delay -max [expr 1.370 + 4.293] -clock dwa_clk $therm_ports
set_input_delay -min 0.631 -clock dwa_clk $therm_ports

# rst_n
# The benches release the reset once, 40 ns into the run and about 10 ns ahead of the first DWA clock
# edge. The DWA has no reset synchroniser, so recovery and removal are left untimed.
set_false_path -from [get_ports rst_n]

# sel and pointer
# sel must settle before phi2d rises, 50.03 ns after the DWA clock at ff (clock bench). It may move once
# phi2d has fallen, 0.135 ns before the DWA clock at ff, so the output hold check is met by construction.
# Each output drives one sg13g2_buf_2 (2.6 fF) and its wire.
set_output_delay -max [expr $period - 50.03] -clock dwa_clk [all_outputs]
set_output_delay -min 0.135 -clock dwa_clk [all_outputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
