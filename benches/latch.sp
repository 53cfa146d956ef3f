Latch offset: latches 0, 4 and 7 on the ladder, slow ramps through each threshold

.param period=97.65625n
.param slope=1m
.param cycles=84
.param span={cycles*slope/2}
.param ramp_start={2*period}
.param ramp_stop={ramp_start+cycles*period}
.param th0=-306.25m th4=43.75m th7=306.25m

* supplies and references
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm0 cm 0 0.6

xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 vcm 0 ladder

* latch clock, 300 ps edges
vclk clk0 0 pulse(0 {vdd} {period/2} 0.3n 0.3n {period/2-0.3n} {period})
rclk clk0 clk 100

* Each differential input starts 200 mV below its threshold to clear the SR latch, ramps by 1 mV a
* cycle from 42 mV below to 42 mV above, then steps 200 mV above, so its output rises exactly once.
vd0 d0 0 pwl(0 {th0-0.2} {ramp_start-1n} {th0-0.2} {ramp_start} {th0-span} {ramp_stop} {th0+span} {ramp_stop+1n} {th0+0.2})
vd4 d4 0 pwl(0 {th4-0.2} {ramp_start-1n} {th4-0.2} {ramp_start} {th4-span} {ramp_stop} {th4+span} {ramp_stop+1n} {th4+0.2})
vd7 d7 0 pwl(0 {th7-0.2} {ramp_start-1n} {th7-0.2} {ramp_start} {th7-span} {ramp_stop} {th7+span} {ramp_stop+1n} {th7+0.2})

* integrator 2 output, 1 kohm and 0.5 pF a side
ep0 p0 cm d0 0 0.5
en0 n0 cm d0 0 -0.5
rp0 p0 x0p 1k
rn0 n0 x0n 1k
cp0 x0p 0 0.5p
cn0 x0n 0 0.5p
ep4 p4 cm d4 0 0.5
en4 n4 cm d4 0 -0.5
rp4 p4 x4p 1k
rn4 n4 x4n 1k
cp4 x4p 0 0.5p
cn4 x4n 0 0.5p
ep7 p7 cm d7 0 0.5
en7 n7 cm d7 0 -0.5
rp7 p7 x7p 1k
rn7 n7 x7n 1k
cp7 x7p 0 0.5p
cn7 x7n 0 0.5p

* latches, with refp at tap 16 + (2i - 7) and refn at tap 16 - (2i - 7)
x0 x0p x0n t9  t23 clk out0 vdd 0 latch
x4 x4p x4n t17 t15 clk out4 vdd 0 latch
x7 x7p x7n t23 t9  clk out7 vdd 0 latch

* DWA input load
cl0 out0 0 10f
cl4 out4 0 10f
cl7 out7 0 10f

.control
save v(vdd) v(clk) v(d0) v(d4) v(d7) v(out0) v(out4) v(out7) v(x0.ol) v(x4.ol) v(x7.ol)
run

* These repeat the parameters above, which the control language can't read.
let period = 97.65625e-9
let slope = 1e-3
let start = 2*period
let threshold = (vector(8)*2 - 7)*43.75e-3
let half = v(vdd)[0]/2

* trip points
* The output rises after the first edge past the trip point, which lies half a step lower on average.
meas tran trip0_t when v(out0)=$&half rise=1 td=$&start
meas tran trip4_t when v(out4)=$&half rise=1 td=$&start
meas tran trip7_t when v(out7)=$&half rise=1 td=$&start
meas tran trip0 find v(d0) at=$&trip0_t
meas tran trip4 find v(d4) at=$&trip4_t
meas tran trip7 find v(d7) at=$&trip7_t
let offset0 = (trip0 - slope/2 - threshold[0])*1000
let offset4 = (trip4 - slope/2 - threshold[4])*1000
let offset7 = (trip7 - slope/2 - threshold[7])*1000
print offset0 offset4 offset7
let offset_mv = abs(offset0)
if abs(offset4) > offset_mv
  let offset_mv = abs(offset4)
end
if abs(offset7) > offset_mv
  let offset_mv = abs(offset7)
end
print offset_mv

* decision time at the next edge, where the overdrive is 0.5 to 1 mV
meas tran edge0 when v(clk)=$&half rise=1 td=$&trip0_t
meas tran edge4 when v(clk)=$&half rise=1 td=$&trip4_t
meas tran edge7 when v(clk)=$&half rise=1 td=$&trip7_t
meas tran ready0 when v(x0.ol)=$&half fall=1 td=$&edge0
meas tran ready4 when v(x4.ol)=$&half fall=1 td=$&edge4
meas tran ready7 when v(x7.ol)=$&half fall=1 td=$&edge7
let decision_ns = (ready0 - edge0)*1e9
if (ready4 - edge4)*1e9 > decision_ns
  let decision_ns = (ready4 - edge4)*1e9
end
if (ready7 - edge7)*1e9 > decision_ns
  let decision_ns = (ready7 - edge7)*1e9
end
print decision_ns
.endc

.tran 2n {ramp_stop+4*period}
.end
