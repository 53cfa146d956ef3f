* Constant-gm bias reference with start-up
.subckt bias ibias1 ibias2 vdd vss

* core
* M1 at gm/ID about 14, L = 2 um for matching and output resistance (about 1 uA/um at tt)
xm1 ng ng vss vss sg13_lv_nmos w=10u l=2u ng=2
* four times M1, so gm1 = 1/R in strong inversion
xm2 pg ng nr vss sg13_lv_nmos w=40u l=2u ng=8
xmp1 ng pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4
xmp2 pg pg vdd vdd sg13_lv_pmos w=20u l=2u ng=4
* rppd about 260 ohm/sq, 9 kohm for 10 uA at tt
xr nr vss vss rppd w=1u l=34u

* start-up
* weak pull-up, under 0.2 uA, so the detector sits low once the core conducts
xms1 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xms2 st ng vss vss sg13_lv_nmos w=4u l=0.5u
xms3 pg st vss vss sg13_lv_nmos w=1u l=0.5u

* outputs, each sinking 10 uA
xmo1 ibias1 ng vss vss sg13_lv_nmos w=10u l=2u ng=2
xmo2 ibias2 ng vss vss sg13_lv_nmos w=10u l=2u ng=2
.ends
