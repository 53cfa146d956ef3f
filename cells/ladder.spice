* Quantizer reference ladder

.subckt ladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 vcm vss

* 32 units of about 330 ohm: 66 uA typical, 78 uA at res bcs
xr1  vrefn t1  vss rsil w=0.5u l=24u
xr2  t1  t2  vss rsil w=0.5u l=24u
xr3  t2  t3  vss rsil w=0.5u l=24u
xr4  t3  t4  vss rsil w=0.5u l=24u
xr5  t4  t5  vss rsil w=0.5u l=24u
xr6  t5  t6  vss rsil w=0.5u l=24u
xr7  t6  t7  vss rsil w=0.5u l=24u
xr8  t7  t8  vss rsil w=0.5u l=24u
xr9  t8  t9  vss rsil w=0.5u l=24u
xr10 t9  t10 vss rsil w=0.5u l=24u
xr11 t10 t11 vss rsil w=0.5u l=24u
xr12 t11 t12 vss rsil w=0.5u l=24u
xr13 t12 t13 vss rsil w=0.5u l=24u
xr14 t13 t14 vss rsil w=0.5u l=24u
xr15 t14 t15 vss rsil w=0.5u l=24u
xr16 t15 vcm vss rsil w=0.5u l=24u
xr17 vcm t17 vss rsil w=0.5u l=24u
xr18 t17 t18 vss rsil w=0.5u l=24u
xr19 t18 t19 vss rsil w=0.5u l=24u
xr20 t19 t20 vss rsil w=0.5u l=24u
xr21 t20 t21 vss rsil w=0.5u l=24u
xr22 t21 t22 vss rsil w=0.5u l=24u
xr23 t22 t23 vss rsil w=0.5u l=24u
xr24 t23 t24 vss rsil w=0.5u l=24u
xr25 t24 t25 vss rsil w=0.5u l=24u
xr26 t25 t26 vss rsil w=0.5u l=24u
xr27 t26 t27 vss rsil w=0.5u l=24u
xr28 t27 t28 vss rsil w=0.5u l=24u
xr29 t28 t29 vss rsil w=0.5u l=24u
xr30 t29 t30 vss rsil w=0.5u l=24u
xr31 t30 t31 vss rsil w=0.5u l=24u
xr32 t31 vrefp vss rsil w=0.5u l=24u

* tap decoupling
* The taps see about 2.6 kohm, so 0.5 pF gives a 1.3 ns time constant against the latch kickback.
xc9  t9  vss cap_cmim w=18u l=18u
xc11 t11 vss cap_cmim w=18u l=18u
xc13 t13 vss cap_cmim w=18u l=18u
xc15 t15 vss cap_cmim w=18u l=18u
xc17 t17 vss cap_cmim w=18u l=18u
xc19 t19 vss cap_cmim w=18u l=18u
xc21 t21 vss cap_cmim w=18u l=18u
xc23 t23 vss cap_cmim w=18u l=18u

* The end nodes carry small capacitors only because ngspice otherwise stops with 'timestep too small'
* at t1 at ff.
xc1  t1  vss cap_cmim w=5u l=5u
xc31 t31 vss cap_cmim w=5u l=5u

* vcm also feeds the CMFB refresh capacitors of both integrators
xcm  vcm vss cap_cmim w=26u l=26u
.ends
