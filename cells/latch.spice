* StrongARM comparator with two input pairs and an output SR latch

.subckt latch inp inn refp refn clk out vdd vss

* input pairs
* Each pair has its own tail, so the pair at the lower common mode keeps its Vgs while the other one
* pulls its source up. 7 um^2 a device for matching; at L = 2u Vth is 0.27 V at ss, so the pair at 0.45 V
* still conducts in moderate inversion (gm/ID 14 to 19).
xm1 dl inp  sa  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm2 dr refp sa  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm3 dl refn sb  vss sg13_lv_nmos w=3.5u l=2u ng=1
xm4 dr inn  sb  vss sg13_lv_nmos w=3.5u l=2u ng=1

* tails
* Long, narrow tails limit each pair to a few uA, so its source moves little when clk rises. With
* switch-sized tails the kickback followed the pair's common mode and put 17 mV on the end latches.
xta sa clk vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xtb sb clk vss vss sg13_lv_nmos w=0.3u l=2u ng=1

* regenerative pair
* 1 um^2 a device to keep their share of the offset small
xm5 ol or dl vss sg13_lv_nmos w=2u l=0.5u ng=1
xm6 or ol dr vss sg13_lv_nmos w=2u l=0.5u ng=1
xm7 ol or vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xm8 or ol vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* reset
xr1 ol clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr2 or clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr3 dl clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xr4 dr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* SR latch
* Inverters isolate ol and or from the latch, so both see the same load whatever was stored.
xi1 il ol vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi2 il ol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xi3 ir or vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xi4 ir or vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq1 qb il vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq2 qb q  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq3 qb il pa vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq4 pa q  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq5 q  ir vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq6 q  qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xq7 q  ir pb vdd sg13_lv_pmos w=1u l=0.13u ng=1
xq8 pb qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output buffer, with a matching dummy on q
xo1 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd1 dum q  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2 dum q  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends
