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

* second stage, 30 uA a side; drivers sized to take 30 uA at the Vgs of the loads
xdrvp outp firstp vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2
xdrvn outn firstn vss vss sg13_lv_nmos w=4.8u l=0.5u ng=2

* output sources, 30 uA a side, steered whole by the CMFB amplifier
* The drivers' current moves from 0.8 to 1.1 times that of the mirror over the corners. With every
* source steered the CMFB pair stays near balance, while a steered third would need most of its
* range for that spread.
xsrcp outp cmgate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4
xsrcn outn cmgate vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4

* Miller compensation with nulling resistor
* Cc about 130 fF for GBW near 110 MHz; Rz about 18 kohm (rppd 260 ohm/sq) puts the zero
* near the output pole of the hold network, whose eight deciding latches load it with about 0.6 pF
xrzp firstp zerop vss rppd w=0.5u l=36u
xrzn firstn zeron vss rppd w=0.5u l=36u
xccp zerop outp cap_cmim w=9.3u l=9.3u
xccn zeron outn cap_cmim w=9.3u l=9.3u

* CMFB amplifier
* The sense node sits at vrefn, so its refresh and join switches are plain NMOS. A rise of the
* sense node takes current from the diode branch, which lifts cmgate and throttles the steered
* sources. That is one inversion, as the loop needs, because the sources invert once.
* 1.7 uA tail and a pair in weak inversion. The tail is a little short of what the sources
* need at balance, which centres the output common mode (it would sit about 10 mV high at tt).
xcmtail cmtail ibias vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
xcmsense mirrorin cmfb cmtail cmtail sg13_lv_pmos w=4u l=1u ng=1
xcmref refdrain vrefn cmtail cmtail sg13_lv_pmos w=4u l=1u ng=1
* matched diode on the reference side, so both pair drains sit at the same level
xcmdiode mirrorin mirrorin vss vss sg13_lv_nmos w=1u l=2u ng=1
xcmdummy refdrain refdrain vss vss sg13_lv_nmos w=1u l=2u ng=1
* 4:1 in fingers of the diode's width into a PMOS diode at the density of the mirror, 3.75 uA
* at balance. cmgate moves from about 0.55 to 0.93 V over the corners, so the sink is long and
* cascoded from the mirror level, which holds its gain to 3.5 to 4.4 from ss to ff.
xcmsink sinkdrain mirrorin vss vss sg13_lv_nmos w=4u l=2u ng=4
xcmcasc cmgate ibias sinkdrain vss sg13_lv_nmos w=2u l=0.5u ng=1
xcmload cmgate cmgate vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1

* CMFB sense capacitors, 20 fF a side over 200 fF to vrefn
* The amplifier needs its high gain from the sense node to the source current to hold its offset
* to a few mV, and the divider brings the common-mode crossover down to 3 to 12 MHz, below the
* pole of the heavily loaded cmgate. The 200 fF returns to vrefn, the level the pair compares
* against, so that a bounce of vss does not move the sense node against its reference.
xsensep outp cmfb cap_cmim w=3.65u l=3.65u
xsensen outn cmfb cap_cmim w=3.65u l=3.65u
xsensereturn cmfb vrefn cap_cmim w=11.5u l=11.5u

* refresh capacitors, each side split into a half from vrefp and a half from vrefn
* The halves average to 0.6 V across from vrefn when joined, so the vcm port is left unconnected.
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
xrefcommon common phi1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* join, one boost generator per output
xboostp outp gatep phi2 phi2_b vdd vss bootgate switches=2
xboostn outn gaten phi2 phi2_b vdd vss bootgate switches=2
xjhp outp gatep hip vss sg13_lv_nmos w=2u l=0.13u ng=1
xjlp outp gatep lop vss sg13_lv_nmos w=2u l=0.13u ng=1
xjhn outn gaten hin vss sg13_lv_nmos w=2u l=0.13u ng=1
xjln outn gaten lon vss sg13_lv_nmos w=2u l=0.13u ng=1
xjoin common phi2 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends ota2
