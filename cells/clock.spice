* Two-phase non-overlapping clock with delayed phases and the DWA clock

.subckt clock clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b dwa_clk vdd vss

* input
xin0 ckb clk vdd vss sg13g2_inv_1
xin1 ck  ckb vdd vss sg13g2_inv_1

* phase gates
* phi1 starts from dwa_clk itself, not from a parallel branch, so the pointer register is always clocked
* before a new decision can leave the latches. phi2 likewise waits for phi1d itself to fall.
xgd1 dwa_late dwa_clk vdd vss sg13g2_dlygate4sd2_1
xg1  n1 ck  dwa_late vdd vss sg13g2_nand2_1
xi1d phi1d_low phi1d vdd vss sg13g2_inv_1
xgd2 phi1d_late phi1d_low vdd vss sg13g2_dlygate4sd2_1
xg2  n2 ckb phi1d_late vdd vss sg13g2_nand2_1

* phi1 drivers, 1 pF and 0.5 pF
* The buffer in front of both drivers cancels the gate delay that the delayed phase adds around its RC,
* so the delay of phi1d after phi1 follows the rppd and MIM corners rather than the transistors.
xs1  s1 n1 vdd vss sg13g2_buf_1
xp1  p1 s1 vdd vss sg13g2_inv_2
xb1  phi1 p1 vdd vss sg13g2_buf_8
xb1b phi1_b s1 vdd vss sg13g2_buf_8

* phi1d delay and drivers, 1.5 pF and 0.75 pF
* The RC node ramps slowly, and a small inverter switches late on it at 1.08 V and -20 C.
* A 16x inverter follows the ramp closely, at the cost of some crossover current.
xr1d  n1r n1 vdd vss sg13g2_inv_4
xr1   n1r n1c vss rppd w=0.5u l=23u
xc1   n1c vss cap_cmim w=5u l=5u
xq1d  n1d n1c vdd vss sg13g2_inv_16
xp1d  p1d n1d vdd vss sg13g2_inv_2
xb1d  phi1d p1d vdd vss sg13g2_buf_16
xb1db phi1d_b n1d vdd vss sg13g2_buf_8

* phi2 drivers
xs2  s2 n2 vdd vss sg13g2_buf_1
xp2  p2 s2 vdd vss sg13g2_inv_2
xb2  phi2 p2 vdd vss sg13g2_buf_8
xb2b phi2_b s2 vdd vss sg13g2_buf_8

* phi2d delay and drivers
xr2d  n2r n2 vdd vss sg13g2_inv_4
xr2   n2r n2c vss rppd w=0.5u l=23u
xc2   n2c vss cap_cmim w=5u l=5u
xq2d  n2d n2c vdd vss sg13g2_inv_16
xp2d  p2d n2d vdd vss sg13g2_inv_2
xb2d  phi2d p2d vdd vss sg13g2_buf_16
xb2db phi2d_b n2d vdd vss sg13g2_buf_8

* DWA clock, taken from phi2d itself so that it can't rise before phi2d has fallen
xbd  dwa_clk phi2d vdd vss sg13g2_inv_2

* The two phase gates and their delays form a latch while ck and ckb are both near mid-supply, and the
* operating point then stalls at ss and -20 C. Start Newton from the state with clk low.
.nodeset v(n2)=0
.ends
