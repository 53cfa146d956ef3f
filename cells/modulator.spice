* Snirot modulator: bias, clock, two integrators, quantizer and DWA
.subckt modulator vinp vinn clk rst_n vrefp vrefn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 dwa_clk vdd vss

xbias ibias1 ibias2 vdd vss bias
xclock clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b dwa_clk vdd vss clock

xint1 vinp vinn x1p x1n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias1 vdd vss integrator1
xint2 x1p x1n x2p x2n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias2 vdd vss integrator2

* latches evaluate on the rising edge of phi1
xquant x2p x2n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 phi1 vrefp vrefn vcm vdd vss quantizer

* DWA
* The bridges read the latch and clock outputs directly, and give sel through kit buffers, so that the
* DAC drivers see real edges. The 2 ns delay of the cosimulated logic stands in for its gates; the
* routed timing is the flow's.
adwa_adc [rst_n dwa_clk therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [dwa_dr dwa_dc dwa_d7 dwa_d6 dwa_d5 dwa_d4 dwa_d3 dwa_d2 dwa_d1 dwa_d0] dwa_adc
* the first node of each list is the top bit of its vector
adwa [dwa_dr dwa_dc dwa_d7 dwa_d6 dwa_d5 dwa_d4 dwa_d3 dwa_d2 dwa_d1 dwa_d0]
+ [dwa_dp2 dwa_dp1 dwa_dp0 dwa_ds7 dwa_ds6 dwa_ds5 dwa_ds4 dwa_ds3 dwa_ds2 dwa_ds1 dwa_ds0] dwa_logic
adwa_dac [dwa_ds0 dwa_ds1 dwa_ds2 dwa_ds3 dwa_ds4 dwa_ds5 dwa_ds6 dwa_ds7]
+ [dwa_s0 dwa_s1 dwa_s2 dwa_s3 dwa_s4 dwa_s5 dwa_s6 dwa_s7] dwa_dac
xdwa_out0 sel0 dwa_s0 vdd vss sg13g2_buf_2
xdwa_out1 sel1 dwa_s1 vdd vss sg13g2_buf_2
xdwa_out2 sel2 dwa_s2 vdd vss sg13g2_buf_2
xdwa_out3 sel3 dwa_s3 vdd vss sg13g2_buf_2
xdwa_out4 sel4 dwa_s4 vdd vss sg13g2_buf_2
xdwa_out5 sel5 dwa_s5 vdd vss sg13g2_buf_2
xdwa_out6 sel6 dwa_s6 vdd vss sg13g2_buf_2
xdwa_out7 sel7 dwa_s7 vdd vss sg13g2_buf_2
* Between its two thresholds the bridge reads unknown, which the Verilator model ignores, so each logic
* input keeps its level until the node passes 0.6 or 0.4 of vdd, as behind a Schmitt trigger. With a
* single threshold at vdd/2 two runs stopped with 'timestep too small' that go through with the band;
* the cause of the stops is not shown (Design notes, "Whole-circuit run stopped at tt, vin = 0.5").
.model dwa_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
* the path stays in double quotes, because ngspice lowers the case of the deck outside them
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/dwa_cosim.so" delay=2n
.model dwa_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends
