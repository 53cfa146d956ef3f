* Integrator-1 OTA: two-stage Miller, PMOS input, cascoded second stage, switched-capacitor CMFB

.subckt ota1 inp inn outp outn phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd vss

* bias mirror, 10 uA in at ibias
* All PMOS sources are 4 um / 2 um per 10 uA (gm/ID near 10), so they mirror at equal density.
xdiode ibias ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xtail tail ibias vdd vdd sg13_lv_pmos w=40u l=2u ng=5
xcasbias vcasn ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* narrow diodes: vcasn near 0.82 V and vcasl near 0.63 V at ss, 5 uA each
xcasdiode vcasn vcasn vss vss sg13_lv_nmos w=0.2u l=2u ng=1
xlowbias vcasl ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xlowdiode vcasl vcasl vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* input pair, 25 uA each; L = 1 um keeps gm/gds high at 0.3 V drain-source
* The tail is 50 uA rather than 40 uA to carry the wiring load of the drawn integrator, which
* left the extracted integrator settling to only 0.105 % at ss with 40 uA.
xinp firstp inp tail tail sg13_lv_pmos w=28u l=1u ng=4
xinn firstn inn tail tail sg13_lv_pmos w=28u l=1u ng=4

* first-stage loads, mirrored 5:1 from the CMFB amplifier and cascoded
* NMOS gm/gds is only 25 to 40, so the cascode carries the first-stage gain (about 37 dB at ss).
xloadp loadp mirrortop vss vss sg13_lv_nmos w=2.5u l=1u ng=1
xloadn loadn mirrortop vss vss sg13_lv_nmos w=2.5u l=1u ng=1
xlcascp firstp vcasl loadp vss sg13_lv_nmos w=4u l=0.5u ng=1
xlcascn firstn vcasl loadn vss sg13_lv_nmos w=4u l=0.5u ng=1

* second stage, 100 uA per side: gm/ID was about 13 in the drivers at 80 uA and is a little lower now, and the NMOS cascode lifts
* the output resistance to that of the long PMOS source (stage gain near 130 at ss).
* The sources' current bounds the outputs' rise after the DAC step: at 80 uA the extracted step
* at ss, -20 C, 1.08 V was still 0.43 % off 4 ns after the slew and read 0.049 % at 40 ns.
xdrvp casp firstp vss vss sg13_lv_nmos w=12u l=0.5u ng=2
xdrvn casn firstn vss vss sg13_lv_nmos w=12u l=0.5u ng=2
xcascp outp vcasn casp vss sg13_lv_nmos w=12u l=0.5u ng=2
xcascn outn vcasn casn vss sg13_lv_nmos w=12u l=0.5u ng=2
xsrcp outp ibias vdd vdd sg13_lv_pmos w=80u l=2u ng=10
xsrcn outn ibias vdd vdd sg13_lv_pmos w=80u l=2u ng=10

* Miller compensation, 0.36 pF with about 4.2 kOhm
* Rz is well above 1/gm2 (1 kOhm), so its left-half-plane zero offsets the output pole
* in both the phi2 and the hold network. Cc is kept small because the DAC step first drives
* the outputs the wrong way and the recovery slews Cc from the bias block's 6.3 uA at ss.
xrzp firstp zerop vss rppd w=1u l=16u
xrzn firstn zeron vss rppd w=1u l=16u
xccp zerop outp cap_cmim w=15.5u l=15.5u
xccn zeron outn cap_cmim w=15.5u l=15.5u

* CMFB amplifier
* The sense node sits at vrefn, so its refresh switches are plain NMOS. The extra inversion is
* needed because the two stages together do not invert the common mode.
* 20 uA tail: at 10 uA the pair's gm (38 uS a side at ss) against the drawn mirrortop wiring (about 48 fF)
* left the CM loop 42.7 deg at ss, 85 C, 1.08 V on the extraction, and the step rang past 40 ns.
* Doubling every width and the current keeps the mirror level and doubles the pole at mirrortop.
xcmtail cmtail ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=2
xcmsense mirrortop cmfbgate cmtail cmtail sg13_lv_pmos w=4u l=1u ng=1
xcmref vss vrefn cmtail cmtail sg13_lv_pmos w=4u l=1u ng=1
xcmcasc mirrortop vcasl mirrorbottom vss sg13_lv_nmos w=2u l=0.5u ng=1
* the diode keeps the loads' 2.5u at the same ratio of their share of the CMFB current
xcmdiode mirrorbottom mirrortop vss vss sg13_lv_nmos w=1u l=1u ng=1

* CMFB sense capacitors, 100 fF per side
xsensep outp cmfb cap_cmim w=8.1u l=8.1u
xsensen outn cmfb cap_cmim w=8.1u l=8.1u

* The series resistor damps the refresh kicks on the amplifier gate. It is also where the
* stability testbench opens the common-mode loop.
xrcm cmfb cmfbgate vss rppd w=0.5u l=4u

* refresh capacitors, 25 fF halves, each side split into a half from vrefp and a half from vrefn
xrefhp hip common cap_cmim w=4u l=4u
xreflp lop common cap_cmim w=4u l=4u
xrefhn hin common cap_cmim w=4u l=4u
xrefln lon common cap_cmim w=4u l=4u

* refresh: plates charged in phi2
xchhp hip phi2_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xchhn hin phi2_b vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xchlp lop phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xchln lon phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrefcommon common phi2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* sense: plates joined onto the outputs in phi1, one boost generator per output
xboostp outp gatep phi1 phi1_b vdd vss bootgate2
xboostn outn gaten phi1 phi1_b vdd vss bootgate2
xjhp outp gatep hip vss sg13_lv_nmos w=2u l=0.13u ng=1
xjlp outp gatep lop vss sg13_lv_nmos w=2u l=0.13u ng=1
xjhn outn gaten hin vss sg13_lv_nmos w=2u l=0.13u ng=1
xjln outn gaten lon vss sg13_lv_nmos w=2u l=0.13u ng=1
xjoin common phi1 cmfb vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends ota1
