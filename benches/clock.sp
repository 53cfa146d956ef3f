Clock generator: non-overlap, delayed phases and DWA clock margin

.param period=97.65625n
.param half={vdd/2}
.param rise_at={2.4*period}
.param fall_at={2.9*period}

vdd vdd 0 {vdd}

* bench clock, 50 % duty, 200 ps edges
vclk clk0 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk0 clk 100

xclock clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b dwa_clk vdd 0 clock

* phase loads
* phi1 and phi2 carry the summing-node switches and the latch tails, the d phases also the bootstrap
* circuits and the unit drivers; each complement is taken as half of its phase.
cphi1   phi1    0 1p
cphi1b  phi1_b  0 0.5p
cphi1d  phi1d   0 1.5p
cphi1db phi1d_b 0 0.75p
cphi2   phi2    0 1p
cphi2b  phi2_b  0 0.5p
cphi2d  phi2d   0 1.5p
cphi2db phi2d_b 0 0.75p
cdwa    dwa_clk 0 50f

.save v(clk) v(phi1) v(phi1d) v(phi2) v(phi2d) v(dwa_clk) i(vdd)
.tran 0.5n {4*period}

* non-overlap, both edges
.meas tran phi2_fall when v(phi2)={half} fall=1 td={rise_at}
.meas tran phi1_rise when v(phi1)={half} rise=1 td={rise_at}
.meas tran phi1_fall when v(phi1)={half} fall=1 td={fall_at}
.meas tran phi2_rise when v(phi2)={half} rise=1 td={fall_at}
.meas tran gap_min_ns param='min(phi1_rise - phi2_fall, phi2_rise - phi1_fall)*1e9'
.meas tran gap_max_ns param='max(phi1_rise - phi2_fall, phi2_rise - phi1_fall)*1e9'

* delayed phases, every edge printed under one name
.meas tran phi1d_rise when v(phi1d)={half} rise=1 td={rise_at}
.meas tran phi1d_fall when v(phi1d)={half} fall=1 td={fall_at}
.meas tran phi2d_fall when v(phi2d)={half} fall=1 td={rise_at}
.meas tran phi2d_rise when v(phi2d)={half} rise=1 td={fall_at}
.meas tran delay_d_ns param='(phi1d_rise - phi1_rise)*1e9'
.meas tran delay_d_ns param='(phi1d_fall - phi1_fall)*1e9'
.meas tran delay_d_ns param='(phi2d_fall - phi2_fall)*1e9'
.meas tran delay_d_ns param='(phi2d_rise - phi2_rise)*1e9'

* DWA clock ahead of phi1
.meas tran dwa_rise when v(dwa_clk)={half} rise=1 td={rise_at}
.meas tran dwa_margin_ns param='(phi1_rise - dwa_rise)*1e9'
.meas tran dwa_after_phi2d_ns param='(dwa_rise - phi2d_fall)*1e9'

* supply current over two periods
.meas tran supply avg i(vdd) from={2*period} to={4*period}
.meas tran current_ua param='-supply*1e6'
.end
