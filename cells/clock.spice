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
xp1  p1 n1 vdd vss sg13g2_inv_2
xb1  phi1 p1 vdd vss sg13g2_buf_8
xb1b phi1_b n1 vdd vss sg13g2_buf_8

* phi1d drivers, 1.5 pF and 0.75 pF
xd1   n1m n1 vdd vss sg13g2_dlygate4sd3_1
xd1m  n1d n1m vdd vss sg13g2_dlygate4sd3_1
xp1d  p1d n1d vdd vss sg13g2_inv_2
xb1d  phi1d p1d vdd vss sg13g2_buf_16
xb1db phi1d_b n1d vdd vss sg13g2_buf_8

* phi2 drivers
xp2  p2 n2 vdd vss sg13g2_inv_2
xb2  phi2 p2 vdd vss sg13g2_buf_8
xb2b phi2_b n2 vdd vss sg13g2_buf_8

* phi2d drivers
xd2   n2m n2 vdd vss sg13g2_dlygate4sd3_1
xd2m  n2d n2m vdd vss sg13g2_dlygate4sd3_1
xp2d  p2d n2d vdd vss sg13g2_inv_2
xb2d  phi2d p2d vdd vss sg13g2_buf_16
xb2db phi2d_b n2d vdd vss sg13g2_buf_8

* DWA clock, taken from phi2d itself so that it can't rise before phi2d has fallen
xbd  dwa_clk phi2d vdd vss sg13g2_inv_2
.ends
