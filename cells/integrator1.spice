* Integrator 1: eight-unit input and DAC array per side, 4 pF integrating capacitor, OTA1

.subckt integrator1 vinp vinn x1p x1n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias vdd vss

* amplifier; the P-side summing node feeds the inverting input
xota sumn sump x1p x1n phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd vss ota1

* P side: shared top plate, sampled to vrefn in phi1 and onto the summing node in phi2
xtopp topp phi1 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsump topp phi2 sump vss sg13_lv_nmos w=6u l=0.13u ng=2

* integrating capacitor, 32 units of 125 fF
xintp0 sump x1p cap_cmim w=9.08u l=9.08u
xintp1 sump x1p cap_cmim w=9.08u l=9.08u
xintp2 sump x1p cap_cmim w=9.08u l=9.08u
xintp3 sump x1p cap_cmim w=9.08u l=9.08u
xintp4 sump x1p cap_cmim w=9.08u l=9.08u
xintp5 sump x1p cap_cmim w=9.08u l=9.08u
xintp6 sump x1p cap_cmim w=9.08u l=9.08u
xintp7 sump x1p cap_cmim w=9.08u l=9.08u
xintp8 sump x1p cap_cmim w=9.08u l=9.08u
xintp9 sump x1p cap_cmim w=9.08u l=9.08u
xintp10 sump x1p cap_cmim w=9.08u l=9.08u
xintp11 sump x1p cap_cmim w=9.08u l=9.08u
xintp12 sump x1p cap_cmim w=9.08u l=9.08u
xintp13 sump x1p cap_cmim w=9.08u l=9.08u
xintp14 sump x1p cap_cmim w=9.08u l=9.08u
xintp15 sump x1p cap_cmim w=9.08u l=9.08u
xintp16 sump x1p cap_cmim w=9.08u l=9.08u
xintp17 sump x1p cap_cmim w=9.08u l=9.08u
xintp18 sump x1p cap_cmim w=9.08u l=9.08u
xintp19 sump x1p cap_cmim w=9.08u l=9.08u
xintp20 sump x1p cap_cmim w=9.08u l=9.08u
xintp21 sump x1p cap_cmim w=9.08u l=9.08u
xintp22 sump x1p cap_cmim w=9.08u l=9.08u
xintp23 sump x1p cap_cmim w=9.08u l=9.08u
xintp24 sump x1p cap_cmim w=9.08u l=9.08u
xintp25 sump x1p cap_cmim w=9.08u l=9.08u
xintp26 sump x1p cap_cmim w=9.08u l=9.08u
xintp27 sump x1p cap_cmim w=9.08u l=9.08u
xintp28 sump x1p cap_cmim w=9.08u l=9.08u
xintp29 sump x1p cap_cmim w=9.08u l=9.08u
xintp30 sump x1p cap_cmim w=9.08u l=9.08u
xintp31 sump x1p cap_cmim w=9.08u l=9.08u

* N side: shared top plate, sampled to vrefn in phi1 and onto the summing node in phi2
xtopn topn phi1 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
xsumn topn phi2 sumn vss sg13_lv_nmos w=6u l=0.13u ng=2

* integrating capacitor, 32 units of 125 fF
xintn0 sumn x1n cap_cmim w=9.08u l=9.08u
xintn1 sumn x1n cap_cmim w=9.08u l=9.08u
xintn2 sumn x1n cap_cmim w=9.08u l=9.08u
xintn3 sumn x1n cap_cmim w=9.08u l=9.08u
xintn4 sumn x1n cap_cmim w=9.08u l=9.08u
xintn5 sumn x1n cap_cmim w=9.08u l=9.08u
xintn6 sumn x1n cap_cmim w=9.08u l=9.08u
xintn7 sumn x1n cap_cmim w=9.08u l=9.08u
xintn8 sumn x1n cap_cmim w=9.08u l=9.08u
xintn9 sumn x1n cap_cmim w=9.08u l=9.08u
xintn10 sumn x1n cap_cmim w=9.08u l=9.08u
xintn11 sumn x1n cap_cmim w=9.08u l=9.08u
xintn12 sumn x1n cap_cmim w=9.08u l=9.08u
xintn13 sumn x1n cap_cmim w=9.08u l=9.08u
xintn14 sumn x1n cap_cmim w=9.08u l=9.08u
xintn15 sumn x1n cap_cmim w=9.08u l=9.08u
xintn16 sumn x1n cap_cmim w=9.08u l=9.08u
xintn17 sumn x1n cap_cmim w=9.08u l=9.08u
xintn18 sumn x1n cap_cmim w=9.08u l=9.08u
xintn19 sumn x1n cap_cmim w=9.08u l=9.08u
xintn20 sumn x1n cap_cmim w=9.08u l=9.08u
xintn21 sumn x1n cap_cmim w=9.08u l=9.08u
xintn22 sumn x1n cap_cmim w=9.08u l=9.08u
xintn23 sumn x1n cap_cmim w=9.08u l=9.08u
xintn24 sumn x1n cap_cmim w=9.08u l=9.08u
xintn25 sumn x1n cap_cmim w=9.08u l=9.08u
xintn26 sumn x1n cap_cmim w=9.08u l=9.08u
xintn27 sumn x1n cap_cmim w=9.08u l=9.08u
xintn28 sumn x1n cap_cmim w=9.08u l=9.08u
xintn29 sumn x1n cap_cmim w=9.08u l=9.08u
xintn30 sumn x1n cap_cmim w=9.08u l=9.08u
xintn31 sumn x1n cap_cmim w=9.08u l=9.08u

* input switch gates, one boost generator per side for its eight switches
xbootp vinp gatep phi1d phi1d_b vdd vss bootgate8
xbootn vinn gaten phi1d phi1d_b vdd vss bootgate8

* unit drivers
* The gate of each reference switch is the complement of the opposite side's, because a unit
* takes vrefp on one side when it takes vrefn on the other. One NAND and one NOR on
* sel make two gates, and an inverter on each gives the other two.

* unit 0
xcapp0 topp platep0 cap_cmim w=9.08u l=9.08u
xinp0 vinp gatep platep0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp0 gupp0 sel0 phi2d vdd vss sg13g2_nand2_1
xgdnn0 gdnn0 gupp0 vdd vss sg13g2_inv_1
xupp0 platep0 gupp0 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp0 platep0 gdnp0 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn0 topn platen0 cap_cmim w=9.08u l=9.08u
xinn0 vinn gaten platen0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp0 gdnp0 sel0 phi2d_b vdd vss sg13g2_nor2_1
xgupn0 gupn0 gdnp0 vdd vss sg13g2_inv_1
xupn0 platen0 gupn0 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn0 platen0 gdnn0 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 1
xcapp1 topp platep1 cap_cmim w=9.08u l=9.08u
xinp1 vinp gatep platep1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp1 gupp1 sel1 phi2d vdd vss sg13g2_nand2_1
xgdnn1 gdnn1 gupp1 vdd vss sg13g2_inv_1
xupp1 platep1 gupp1 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp1 platep1 gdnp1 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn1 topn platen1 cap_cmim w=9.08u l=9.08u
xinn1 vinn gaten platen1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp1 gdnp1 sel1 phi2d_b vdd vss sg13g2_nor2_1
xgupn1 gupn1 gdnp1 vdd vss sg13g2_inv_1
xupn1 platen1 gupn1 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn1 platen1 gdnn1 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 2
xcapp2 topp platep2 cap_cmim w=9.08u l=9.08u
xinp2 vinp gatep platep2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp2 gupp2 sel2 phi2d vdd vss sg13g2_nand2_1
xgdnn2 gdnn2 gupp2 vdd vss sg13g2_inv_1
xupp2 platep2 gupp2 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp2 platep2 gdnp2 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn2 topn platen2 cap_cmim w=9.08u l=9.08u
xinn2 vinn gaten platen2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp2 gdnp2 sel2 phi2d_b vdd vss sg13g2_nor2_1
xgupn2 gupn2 gdnp2 vdd vss sg13g2_inv_1
xupn2 platen2 gupn2 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn2 platen2 gdnn2 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 3
xcapp3 topp platep3 cap_cmim w=9.08u l=9.08u
xinp3 vinp gatep platep3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp3 gupp3 sel3 phi2d vdd vss sg13g2_nand2_1
xgdnn3 gdnn3 gupp3 vdd vss sg13g2_inv_1
xupp3 platep3 gupp3 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp3 platep3 gdnp3 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn3 topn platen3 cap_cmim w=9.08u l=9.08u
xinn3 vinn gaten platen3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp3 gdnp3 sel3 phi2d_b vdd vss sg13g2_nor2_1
xgupn3 gupn3 gdnp3 vdd vss sg13g2_inv_1
xupn3 platen3 gupn3 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn3 platen3 gdnn3 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 4
xcapp4 topp platep4 cap_cmim w=9.08u l=9.08u
xinp4 vinp gatep platep4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp4 gupp4 sel4 phi2d vdd vss sg13g2_nand2_1
xgdnn4 gdnn4 gupp4 vdd vss sg13g2_inv_1
xupp4 platep4 gupp4 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp4 platep4 gdnp4 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn4 topn platen4 cap_cmim w=9.08u l=9.08u
xinn4 vinn gaten platen4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp4 gdnp4 sel4 phi2d_b vdd vss sg13g2_nor2_1
xgupn4 gupn4 gdnp4 vdd vss sg13g2_inv_1
xupn4 platen4 gupn4 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn4 platen4 gdnn4 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 5
xcapp5 topp platep5 cap_cmim w=9.08u l=9.08u
xinp5 vinp gatep platep5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp5 gupp5 sel5 phi2d vdd vss sg13g2_nand2_1
xgdnn5 gdnn5 gupp5 vdd vss sg13g2_inv_1
xupp5 platep5 gupp5 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp5 platep5 gdnp5 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn5 topn platen5 cap_cmim w=9.08u l=9.08u
xinn5 vinn gaten platen5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp5 gdnp5 sel5 phi2d_b vdd vss sg13g2_nor2_1
xgupn5 gupn5 gdnp5 vdd vss sg13g2_inv_1
xupn5 platen5 gupn5 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn5 platen5 gdnn5 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 6
xcapp6 topp platep6 cap_cmim w=9.08u l=9.08u
xinp6 vinp gatep platep6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp6 gupp6 sel6 phi2d vdd vss sg13g2_nand2_1
xgdnn6 gdnn6 gupp6 vdd vss sg13g2_inv_1
xupp6 platep6 gupp6 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp6 platep6 gdnp6 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn6 topn platen6 cap_cmim w=9.08u l=9.08u
xinn6 vinn gaten platen6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp6 gdnp6 sel6 phi2d_b vdd vss sg13g2_nor2_1
xgupn6 gupn6 gdnp6 vdd vss sg13g2_inv_1
xupn6 platen6 gupn6 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn6 platen6 gdnn6 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

* unit 7
xcapp7 topp platep7 cap_cmim w=9.08u l=9.08u
xinp7 vinp gatep platep7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgupp7 gupp7 sel7 phi2d vdd vss sg13g2_nand2_1
xgdnn7 gdnn7 gupp7 vdd vss sg13g2_inv_1
xupp7 platep7 gupp7 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnp7 platep7 gdnp7 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1
xcapn7 topn platen7 cap_cmim w=9.08u l=9.08u
xinn7 vinn gaten platen7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xgdnp7 gdnp7 sel7 phi2d_b vdd vss sg13g2_nor2_1
xgupn7 gupn7 gdnp7 vdd vss sg13g2_inv_1
xupn7 platen7 gupn7 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xdnn7 platen7 gdnn7 vrefn vss sg13_lv_nmos w=0.8u l=0.13u ng=1

.ends integrator1
