Snirot start-up: bias and common-mode loops after a supply ramp and from a zero-current bias
.param period=97.65625n
.param ramp=1u
.param tend=6u

* Three copies of bias, OTA1 and OTA2, each OTA in a switched-capacitor network like its integrator's.
* A ramps its supply over 1 us with every node at 0 V. B starts at full supply with the OTA outputs at the
* supply. C starts at full supply with the bias held in its zero-current state (PMOS gates at vdd, NMOS
* gates at 0), so only the start-up device can turn it on; a ramp alone pushes enough displacement current
* through the bias to start it even with a broken start-up device. B and C share one supply and clock.
vra vdda 0 pwl(0 0 {ramp} {vdd})
vrb vddb 0 {vdd}
vrp vrefp_s 0 {vrefp}
vrn vrefn_s 0 {vrefn}
rrp vrefp_s vrefp 2
rrn vrefn_s vrefn 2
xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 vcm 0 ladder

* bench clocks through kit buffers, on the supply of their copies
vck ck0 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2 - 0.3n} {period})
xcka clka ck0 vdda 0 sg13g2_buf_2
xckb clkb ck0 vddb 0 sg13g2_buf_2
xclocka clka phi1a phi1_ba phi1da phi1d_ba phi2a phi2_ba phi2da phi2d_ba dwa_clka vdda 0 clock
xclockb clkb phi1b phi1_bb phi1db phi1d_bb phi2b phi2_bb phi2db phi2d_bb dwa_clkb vddb 0 clock

* copy A
xbiasa ib1a ib2a vdda 0 bias
* OTA1 with Cint1 (4 pF) and 1 pF of sampling capacitance, summing nodes reset to vrefn in phi1
xota1a s1na s1pa x1pa x1na phi1a phi1_ba phi2a phi2_ba vcm vrefp vrefn ib1a vdda 0 ota1
xci1pa s1pa x1pa cap_cmim w=51.6u l=51.6u
xci1na s1na x1na cap_cmim w=51.6u l=51.6u
xcs1pa s1pa 0 cap_cmim w=25.8u l=25.8u
xcs1na s1na 0 cap_cmim w=25.8u l=25.8u
xr1pa s1pa phi1a vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr1na s1na phi1a vrefn 0 sg13_lv_nmos w=1u l=0.13u
* OTA2 with Cint2 (0.4 pF) and 1.2 pF of sampling capacitance
xota2a s2na s2pa x2pa x2na phi1a phi1_ba phi2a phi2_ba vcm vrefp vrefn ib2a vdda 0 ota2
xci2pa s2pa x2pa cap_cmim w=16.3u l=16.3u
xci2na s2na x2na cap_cmim w=16.3u l=16.3u
xcs2pa s2pa 0 cap_cmim w=28.3u l=28.3u
xcs2na s2na 0 cap_cmim w=28.3u l=28.3u
xr2pa s2pa phi1a vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr2na s2na phi1a vrefn 0 sg13_lv_nmos w=1u l=0.13u

* copy B
xbiasb ib1b ib2b vddb 0 bias
* OTA1 with Cint1 (4 pF) and 1 pF of sampling capacitance, summing nodes reset to vrefn in phi1
xota1b s1nb s1pb x1pb x1nb phi1b phi1_bb phi2b phi2_bb vcm vrefp vrefn ib1b vddb 0 ota1
xci1pb s1pb x1pb cap_cmim w=51.6u l=51.6u
xci1nb s1nb x1nb cap_cmim w=51.6u l=51.6u
xcs1pb s1pb 0 cap_cmim w=25.8u l=25.8u
xcs1nb s1nb 0 cap_cmim w=25.8u l=25.8u
xr1pb s1pb phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr1nb s1nb phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
* OTA2 with Cint2 (0.4 pF) and 1.2 pF of sampling capacitance
xota2b s2nb s2pb x2pb x2nb phi1b phi1_bb phi2b phi2_bb vcm vrefp vrefn ib2b vddb 0 ota2
xci2pb s2pb x2pb cap_cmim w=16.3u l=16.3u
xci2nb s2nb x2nb cap_cmim w=16.3u l=16.3u
xcs2pb s2pb 0 cap_cmim w=28.3u l=28.3u
xcs2nb s2nb 0 cap_cmim w=28.3u l=28.3u
xr2pb s2pb phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr2nb s2nb phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u

* copy C
xbiasc ib1c ib2c vddb 0 bias
* OTA1 with Cint1 (4 pF) and 1 pF of sampling capacitance, summing nodes reset to vrefn in phi1
xota1c s1nc s1pc x1pc x1nc phi1b phi1_bb phi2b phi2_bb vcm vrefp vrefn ib1c vddb 0 ota1
xci1pc s1pc x1pc cap_cmim w=51.6u l=51.6u
xci1nc s1nc x1nc cap_cmim w=51.6u l=51.6u
xcs1pc s1pc 0 cap_cmim w=25.8u l=25.8u
xcs1nc s1nc 0 cap_cmim w=25.8u l=25.8u
xr1pc s1pc phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr1nc s1nc phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
* OTA2 with Cint2 (0.4 pF) and 1.2 pF of sampling capacitance
xota2c s2nc s2pc x2pc x2nc phi1b phi1_bb phi2b phi2_bb vcm vrefp vrefn ib2c vddb 0 ota2
xci2pc s2pc x2pc cap_cmim w=16.3u l=16.3u
xci2nc s2nc x2nc cap_cmim w=16.3u l=16.3u
xcs2pc s2pc 0 cap_cmim w=28.3u l=28.3u
xcs2nc s2nc 0 cap_cmim w=28.3u l=28.3u
xr2pc s2pc phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u
xr2nc s2nc phi1b vrefn 0 sg13_lv_nmos w=1u l=0.13u

.ic v(x1pb)={vdd} v(x1nb)={vdd} v(x2pb)={vdd} v(x2nb)={vdd}
.ic v(xbiasc.pg)={vdd} v(xbiasc.ng)=0

.tran 1n {tend} uic
.control
save v(x1pa) v(x1na) v(x2pa) v(x2na) v(ib1a) v(x1pb) v(x1nb) v(x2pb) v(x2nb) v(ib1b) v(x1pc) v(x1nc) v(x2pc) v(x2nc) v(ib1c) v(vddb)
run
* the post script judges settling once a cycle, late in phi1, so the CMFB's refresh kicks don't count
wrdata startup.txt v(x1pa) v(x1na) v(x2pa) v(x2na) v(ib1a) v(x1pb) v(x1nb) v(x2pb) v(x2nb) v(ib1b) v(x1pc) v(x1nc) v(x2pc) v(x2nc) v(ib1c) v(vddb)
.endc
