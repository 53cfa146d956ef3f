Snirot start-up: supply ramp and zero-current bias
.param period=97.65625n
.param ramp=10u

* Three copies of the analog core, each with its own supply. A ramps the supply over 10 us with every node
* at 0 V. B starts at full supply with the integrator outputs at the supply. C starts at full supply with the
* bias held in its zero-current state (PMOS gates at vdd, NMOS gates at 0), so only the start-up device can
* turn it on: a ramp alone pushes enough displacement current to start even a broken start-up.
vra vdda 0 pwl(0 0 {ramp} {vdd})
vrb vddb 0 {vdd}
vrc vddc 0 {vdd}
vrp vrefp_s 0 {vrefp}
vrn vrefn_s 0 {vrefn}
rrp vrefp_s vrefp 2
rrn vrefn_s vrefn 2
vic vic_s 0 0.6

* copy A
vcka ck0a 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2 - 0.3n} {period})
xcka clka ck0a vdda 0 sg13g2_buf_2
riap vic_s vinpa 100
rian vic_s vinna 100
xbiasa ib1a ib2a vdda 0 bias
xclocka clka phi1a phi1_ba phi1da phi1d_ba phi2a phi2_ba phi2da phi2d_ba dwa_clka vdda 0 clock
* mid code: four units selected, tied through kit cells
xhia ona 0 vdda 0 sg13g2_inv_1
xloa offa ona vdda 0 sg13g2_inv_1
xint1a vinpa vinna x1pa x1na ona ona ona ona offa offa offa offa
+ phi1a phi1_ba phi1da phi1d_ba phi2a phi2_ba phi2da phi2d_ba vrefp vrefn vcma ib1a vdda 0 integrator1
xint2a x1pa x1na x2pa x2na ona ona ona ona offa offa offa offa
+ phi1a phi1_ba phi1da phi1d_ba phi2a phi2_ba phi2da phi2d_ba vrefp vrefn vcma ib2a vdda 0 integrator2
xquanta x2pa x2na t0a t1a t2a t3a t4a t5a t6a t7a phi1a vrefp vrefn vcma vdda 0 quantizer

* copy B
vckb ck0b 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2 - 0.3n} {period})
xckb clkb ck0b vddb 0 sg13g2_buf_2
ribp vic_s vinpb 100
ribn vic_s vinnb 100
xbiasb ib1b ib2b vddb 0 bias
xclockb clkb phi1b phi1_bb phi1db phi1d_bb phi2b phi2_bb phi2db phi2d_bb dwa_clkb vddb 0 clock
* mid code: four units selected, tied through kit cells
xhib onb 0 vddb 0 sg13g2_inv_1
xlob offb onb vddb 0 sg13g2_inv_1
xint1b vinpb vinnb x1pb x1nb onb onb onb onb offb offb offb offb
+ phi1b phi1_bb phi1db phi1d_bb phi2b phi2_bb phi2db phi2d_bb vrefp vrefn vcmb ib1b vddb 0 integrator1
xint2b x1pb x1nb x2pb x2nb onb onb onb onb offb offb offb offb
+ phi1b phi1_bb phi1db phi1d_bb phi2b phi2_bb phi2db phi2d_bb vrefp vrefn vcmb ib2b vddb 0 integrator2
xquantb x2pb x2nb t0b t1b t2b t3b t4b t5b t6b t7b phi1b vrefp vrefn vcmb vddb 0 quantizer

* copy C
vckc ck0c 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2 - 0.3n} {period})
xckc clkc ck0c vddc 0 sg13g2_buf_2
ricp vic_s vinpc 100
ricn vic_s vinnc 100
xbiasc ib1c ib2c vddc 0 bias
xclockc clkc phi1c phi1_bc phi1dc phi1d_bc phi2c phi2_bc phi2dc phi2d_bc dwa_clkc vddc 0 clock
* mid code: four units selected, tied through kit cells
xhic onc 0 vddc 0 sg13g2_inv_1
xloc offc onc vddc 0 sg13g2_inv_1
xint1c vinpc vinnc x1pc x1nc onc onc onc onc offc offc offc offc
+ phi1c phi1_bc phi1dc phi1d_bc phi2c phi2_bc phi2dc phi2d_bc vrefp vrefn vcmc ib1c vddc 0 integrator1
xint2c x1pc x1nc x2pc x2nc onc onc onc onc offc offc offc offc
+ phi1c phi1_bc phi1dc phi1d_bc phi2c phi2_bc phi2dc phi2d_bc vrefp vrefn vcmc ib2c vddc 0 integrator2
xquantc x2pc x2nc t0c t1c t2c t3c t4c t5c t6c t7c phi1c vrefp vrefn vcmc vddc 0 quantizer

.ic v(x1pb)={vdd} v(x1nb)={vdd} v(x2pb)={vdd} v(x2nb)={vdd}
.ic v(xbiasc.pg)={vdd} v(xbiasc.ng)=0

.tran 1n 20u
.control
save v(x1pa) v(x1na) v(x2pa) v(x2na) v(x1pb) v(x1nb) v(x2pb) v(x2nb) v(x1pc) v(x1nc) v(x2pc) v(x2nc) v(ib1a) v(ib1c)
run

* distance of each output common mode from 0.6 V; settled is within 20 mV for good
let e1a = abs((v(x1pa) + v(x1na))/2 - 0.6)
let e2a = abs((v(x2pa) + v(x2na))/2 - 0.6)
let e1b = abs((v(x1pb) + v(x1nb))/2 - 0.6)
let e2b = abs((v(x2pb) + v(x2nb))/2 - 0.6)
let e1c = abs((v(x1pc) + v(x1nc))/2 - 0.6)
let e2c = abs((v(x2pc) + v(x2nc))/2 - 0.6)
meas tran s1a when e1a=0.02 fall=LAST
meas tran s2a when e2a=0.02 fall=LAST
meas tran s1b when e1b=0.02 fall=LAST
meas tran s2b when e2b=0.02 fall=LAST
meas tran s1c when e1c=0.02 fall=LAST
meas tran s2c when e2c=0.02 fall=LAST
meas tran bias_a_v find v(ib1a) at=19.9u
meas tran bias_c_v find v(ib1c) at=19.9u

* run A counts from the end of the ramp, B and C from the start
let ready_a = (s1a - 10u) * 1e6
if s2a > s1a
  let ready_a = (s2a - 10u) * 1e6
end
let ready_b = s1b * 1e6
if s2b > s1b
  let ready_b = s2b * 1e6
end
let ready_c = s1c * 1e6
if s2c > s1c
  let ready_c = s2c * 1e6
end
let worst = ready_a
if ready_b > worst
  let worst = ready_b
end
if ready_c > worst
  let worst = ready_c
end
echo "ready_a_us = $&ready_a"
echo "ready_b_us = $&ready_b"
echo "ready_c_us = $&ready_c"
echo "ready_us = $&worst"
.endc
