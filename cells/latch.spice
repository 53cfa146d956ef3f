* StrongARM comparator with two input pairs and an output SR latch

.subckt latch inp inn refp refn clk out vdd vss

* input pairs
* Each pair has its own tail, so the pair at the lower common mode keeps its Vgs while the other one
* pulls its source up. 7 um^2 a device keeps sigma(Vth) near 1.5 mV; L = 2u moves Vth to 0.29 V at ss,
* so the pair at 0.45 V still conducts (gm/ID about 11).
xm1 dl inp  sa  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm2 dr refp sa  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm3 dl refn sb  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm4 dr inn  sb  vss sg13_lv_nmos w=3.5u l=2u ng=1

* tails
xta sa clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xtb sb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* regenerative pair
xm5 ol or dl vss sg13_lv_nmos w=1u l=0.25u ng=1
xm6 or ol dr vss sg13_lv_nmos w=1u l=0.25u ng=1
xm7 ol or vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
xm8 or ol vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1

* reset
xr1 ol clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 or clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 dl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 dr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR latch
* ol falls when inp - inn exceeds refp - refn, which sets q. Both nodes stay high in reset, so q holds.
xq1 q  ol na vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq2 na qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq3 q  ol vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xq4 q  qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xq5 qb or nb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq6 nb q  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq7 qb or vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xq8 qb q  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffer, with a matching dummy on q to keep the latch symmetric
xo1 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd1 dum q  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2 dum q  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
