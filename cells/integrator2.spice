* Integrator 2: delaying integrator x2 += 2 x1 - vdac around OTA2

.subckt integrator2 x1p x1n x2p x2n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias vdd vss

* The summing node with Cint to x2p drives the inverting input inn.
xota summingn summingp x2p x2n phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd vss ota2

* integrating capacitors, 8 units of 50 fF a side
xintp0 summingp x2p cap_cmim w=5.7u l=5.7u
xintp1 summingp x2p cap_cmim w=5.7u l=5.7u
xintp2 summingp x2p cap_cmim w=5.7u l=5.7u
xintp3 summingp x2p cap_cmim w=5.7u l=5.7u
xintp4 summingp x2p cap_cmim w=5.7u l=5.7u
xintp5 summingp x2p cap_cmim w=5.7u l=5.7u
xintp6 summingp x2p cap_cmim w=5.7u l=5.7u
xintp7 summingp x2p cap_cmim w=5.7u l=5.7u
xintn0 summingn x2n cap_cmim w=5.7u l=5.7u
xintn1 summingn x2n cap_cmim w=5.7u l=5.7u
xintn2 summingn x2n cap_cmim w=5.7u l=5.7u
xintn3 summingn x2n cap_cmim w=5.7u l=5.7u
xintn4 summingn x2n cap_cmim w=5.7u l=5.7u
xintn5 summingn x2n cap_cmim w=5.7u l=5.7u
xintn6 summingn x2n cap_cmim w=5.7u l=5.7u
xintn7 summingn x2n cap_cmim w=5.7u l=5.7u

* summing-node switches; 4 um keeps the 1.2 pF plate within 0.4 ns of the OTA input
xsump topp phi2 summingp vss sg13_lv_nmos w=4u l=0.13u ng=1
xsumn topn phi2 summingn vss sg13_lv_nmos w=4u l=0.13u ng=1
xtopp topp phi1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
xtopn topn phi1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1

* x1 capacitors, 16 units a side
xcxp0 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp1 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp2 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp3 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp4 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp5 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp6 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp7 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp8 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp9 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp10 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp11 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp12 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp13 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp14 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxp15 topp bottomxp cap_cmim w=5.7u l=5.7u
xcxn0 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn1 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn2 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn3 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn4 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn5 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn6 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn7 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn8 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn9 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn10 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn11 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn12 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn13 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn14 topn bottomxn cap_cmim w=5.7u l=5.7u
xcxn15 topn bottomxn cap_cmim w=5.7u l=5.7u

* x1 sampled in phi1d, bottom plates joined in phi2d
* Each plate reaches the joint through its own bootswitch, so the charge that the boost circuits
* draw from their driven side is the same on both plates and cancels in the difference.
xsamplep x1p bottomxp phi1d phi1d_b vdd vss bootswitch
xsamplen x1n bottomxn phi1d phi1d_b vdd vss bootswitch
xjoinp bottomxp joint phi2d phi2d_b vdd vss bootswitch
xjoinn bottomxn joint phi2d phi2d_b vdd vss bootswitch

* DAC capacitors, 8 units a side
xdacp0 topp bottomp0 cap_cmim w=5.7u l=5.7u
xdacp1 topp bottomp1 cap_cmim w=5.7u l=5.7u
xdacp2 topp bottomp2 cap_cmim w=5.7u l=5.7u
xdacp3 topp bottomp3 cap_cmim w=5.7u l=5.7u
xdacp4 topp bottomp4 cap_cmim w=5.7u l=5.7u
xdacp5 topp bottomp5 cap_cmim w=5.7u l=5.7u
xdacp6 topp bottomp6 cap_cmim w=5.7u l=5.7u
xdacp7 topp bottomp7 cap_cmim w=5.7u l=5.7u
xdacn0 topn bottomn0 cap_cmim w=5.7u l=5.7u
xdacn1 topn bottomn1 cap_cmim w=5.7u l=5.7u
xdacn2 topn bottomn2 cap_cmim w=5.7u l=5.7u
xdacn3 topn bottomn3 cap_cmim w=5.7u l=5.7u
xdacn4 topn bottomn4 cap_cmim w=5.7u l=5.7u
xdacn5 topn bottomn5 cap_cmim w=5.7u l=5.7u
xdacn6 topn bottomn6 cap_cmim w=5.7u l=5.7u
xdacn7 topn bottomn7 cap_cmim w=5.7u l=5.7u

* DAC switches
* In phi1d units 0 to 3 hold vrefp on the P side and vrefn on the N side, and units 4 to 7 the
* opposite. This stores no differential charge and keeps every plate pair at 0.6 V common mode,
* so the step into phi2d is exactly the DAC level, with no offset and no common-mode kick.
xrefhp0 bottomp0 setb0 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp0 bottomp0 reset0 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln0 bottomn0 set0 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn0 bottomn0 resetb0 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp1 bottomp1 setb1 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp1 bottomp1 reset1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln1 bottomn1 set1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn1 bottomn1 resetb1 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp2 bottomp2 setb2 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp2 bottomp2 reset2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln2 bottomn2 set2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn2 bottomn2 resetb2 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp3 bottomp3 setb3 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp3 bottomp3 reset3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln3 bottomn3 set3 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn3 bottomn3 resetb3 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp4 bottomp4 setb4 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp4 bottomp4 reset4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln4 bottomn4 set4 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn4 bottomn4 resetb4 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp5 bottomp5 setb5 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp5 bottomp5 reset5 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln5 bottomn5 set5 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn5 bottomn5 resetb5 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp6 bottomp6 setb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp6 bottomp6 reset6 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln6 bottomn6 set6 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn6 bottomn6 resetb6 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrefhp7 bottomp7 setb7 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xreflp7 bottomp7 reset7 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefln7 bottomn7 set7 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefhn7 bottomn7 resetb7 vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1

* unit drivers: set = sel in phi2d, reset = not sel in phi2d, and phi1d added to set or reset
xselb0 selb0 sel0 vdd vss sg13g2_inv_1
xsetb0 setb0 sel0 phi2d phi1d vdd vss sg13g2_a21oi_1
xresetb0 resetb0 selb0 phi2d vdd vss sg13g2_nand2_1
xset0 set0 setb0 vdd vss sg13g2_inv_1
xreset0 reset0 resetb0 vdd vss sg13g2_inv_1
xselb1 selb1 sel1 vdd vss sg13g2_inv_1
xsetb1 setb1 sel1 phi2d phi1d vdd vss sg13g2_a21oi_1
xresetb1 resetb1 selb1 phi2d vdd vss sg13g2_nand2_1
xset1 set1 setb1 vdd vss sg13g2_inv_1
xreset1 reset1 resetb1 vdd vss sg13g2_inv_1
xselb2 selb2 sel2 vdd vss sg13g2_inv_1
xsetb2 setb2 sel2 phi2d phi1d vdd vss sg13g2_a21oi_1
xresetb2 resetb2 selb2 phi2d vdd vss sg13g2_nand2_1
xset2 set2 setb2 vdd vss sg13g2_inv_1
xreset2 reset2 resetb2 vdd vss sg13g2_inv_1
xselb3 selb3 sel3 vdd vss sg13g2_inv_1
xsetb3 setb3 sel3 phi2d phi1d vdd vss sg13g2_a21oi_1
xresetb3 resetb3 selb3 phi2d vdd vss sg13g2_nand2_1
xset3 set3 setb3 vdd vss sg13g2_inv_1
xreset3 reset3 resetb3 vdd vss sg13g2_inv_1
xselb4 selb4 sel4 vdd vss sg13g2_inv_1
xsetb4 setb4 sel4 phi2d vdd vss sg13g2_nand2_1
xresetb4 resetb4 selb4 phi2d phi1d vdd vss sg13g2_a21oi_1
xset4 set4 setb4 vdd vss sg13g2_inv_1
xreset4 reset4 resetb4 vdd vss sg13g2_inv_1
xselb5 selb5 sel5 vdd vss sg13g2_inv_1
xsetb5 setb5 sel5 phi2d vdd vss sg13g2_nand2_1
xresetb5 resetb5 selb5 phi2d phi1d vdd vss sg13g2_a21oi_1
xset5 set5 setb5 vdd vss sg13g2_inv_1
xreset5 reset5 resetb5 vdd vss sg13g2_inv_1
xselb6 selb6 sel6 vdd vss sg13g2_inv_1
xsetb6 setb6 sel6 phi2d vdd vss sg13g2_nand2_1
xresetb6 resetb6 selb6 phi2d phi1d vdd vss sg13g2_a21oi_1
xset6 set6 setb6 vdd vss sg13g2_inv_1
xreset6 reset6 resetb6 vdd vss sg13g2_inv_1
xselb7 selb7 sel7 vdd vss sg13g2_inv_1
xsetb7 setb7 sel7 phi2d vdd vss sg13g2_nand2_1
xresetb7 resetb7 selb7 phi2d phi1d vdd vss sg13g2_a21oi_1
xset7 set7 setb7 vdd vss sg13g2_inv_1
xreset7 reset7 resetb7 vdd vss sg13g2_inv_1

.ends integrator2
