* Integrator-2 OTA: two-stage Miller, PMOS input, switched-capacitor CMFB

.subckt ota2 inp inn outp outn phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd vss

* bias mirror, 10 uA in at ibias
* PMOS mirrors at L = 0.5 um and gm/ID about 13 (1.3 uA/um), so the output sources keep 0.18 V at 0.9 V out
xdiode ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xtail tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* input pair, 10 uA each at gm/ID about 17 (0.5 uA/um), L = 0.5 um; gate area kept near 10 um^2
* so the hold-phase feedback factor stays near 0.86
xinp firstp inp tail tail sg13_lv_pmos w=20u l=0.5u ng=4
xinn firstn inn tail tail sg13_lv_pmos w=20u l=0.5u ng=4

* first-stage loads, 4 uA/um at L = 1 um for half the gds of L = 0.5 um
xloadp firstp common1 vss vss sg13_lv_nmos w=2.4u l=1u ng=1
xloadn firstn common1 vss vss sg13_lv_nmos w=2.4u l=1u ng=1

* The load gates sense the first-stage common mode through two long triode devices (about 0.5 Mohm
* at tt), so the loads act as diodes for common mode only. This fixes the first stage at the Vgs
* of the loads, and a shift of the input common mode barely moves the output.
xsensefp firstp vdd common1 vss sg13_lv_nmos w=0.15u l=14u ng=1
xsensefn firstn vdd common1 vss sg13_lv_nmos w=0.15u l=14u ng=1

* second stage, 30 uA a side; drivers sized to take 30 uA at the Vgs of the loads, so the output
* common mode needs no CMFB offset at tt (within 15 mV over the corners)
xdrvp outp firstp vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2
xdrvn outn firstn vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2

* output sources, steered by the CMFB about the mirror level
xsrcp outp cmfb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
xsrcn outn cmfb vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4

* Miller compensation with nulling resistor
* Cc about 130 fF for GBW near 110 MHz; Rz about 18 kohm (rppd 260 ohm/sq) puts the zero
* near the output pole of the hold network, whose eight deciding latches load it with about 0.6 pF
xrzp firstp zerop vss rppd w=0.5u l=36u
xrzn firstn zeron vss rppd w=0.5u l=36u
xccp zerop outp cap_cmim w=9.3u l=9.3u
xccn zeron outn cap_cmim w=9.3u l=9.3u

* CMFB sense capacitors
xsensep outp cmfb cap_cmim w=5.1u l=5.1u
xsensen outn cmfb cap_cmim w=5.1u l=5.1u

* refresh capacitors, each side split into a half from vrefp and a half from vrefn
* The halves average to 0.6 V when joined, so the vcm port is left unconnected.
xrefhp hip common cap_cmim w=2.5u l=2.5u
xreflp lop common cap_cmim w=2.5u l=2.5u
xrefhn hin common cap_cmim w=2.5u l=2.5u
xrefln lon common cap_cmim w=2.5u l=2.5u

* Refresh in phi1 and join in phi2. The outputs feed the latches, which decide as phi1 rises, so the
* refresh capacitors come off the outputs before the decision instead of kicking them at it.
xchhp hip phi1_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xchhn hin phi1_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xchlp lop phi1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xchln lon phi1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* The common plates sit at the mirror level (0.55 to 0.93 V) on transmission gates, not bootswitches,
* because a bootswitch draws its boost charge from its driven side and would upset the CMFB node.
xrefn common phi1 ibias vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefp common phi1_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1

* join
xjhp outp hip phi2 phi2_b vdd vss bootswitch
xjlp outp lop phi2 phi2_b vdd vss bootswitch
xjhn outn hin phi2 phi2_b vdd vss bootswitch
xjln outn lon phi2 phi2_b vdd vss bootswitch
xjoinn common phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xjoinp common phi2_b cmfb vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends ota2
