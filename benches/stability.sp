Loop gain of the integrator OTAs, differential and common mode

* The kit's rppd resistors and MIM capacitors have internal nodes that leave the matrix singular
* at the first operating-point iteration. With the nulling resistors left out of OTA1 the gmin and
* source stepping then fail and ngspice falls back to a transient operating point that ran for over
* 10 minutes. A 100 Tohm shunt on every node lets dynamic gmin stepping finish; it moves no printed
* figure in the fifth digit (tt, with and without it).
.option rshunt=1e14

* supplies, references and bias
vsupply vdd 0 {vdd}
vpos vrefp 0 {vrefp}
vneg vrefn 0 {vrefn}
vmid vcm_src 0 {(vrefp+vrefn)/2}
rmid vcm_src vcm 4k
vhigh high 0 {vdd}
vboost boost 0 {vdd+0.6}

* The switches are held in the state of each network. One bias block feeds both OTAs, one output each.
* Both CMFBs are held in the phi2 state (sense capacitors only), because a held phi1 leaves the boosted gates without a DC level.

xbias ibias_1 ibias_2 vdd 0 bias

*** Integrator 1, phi2 network: sampling capacitors on the summing nodes, DAC references on
xota2 fwdn_2 fwdp_2 x1p_2 x1n_2 0 high high 0 vcm vrefp vrefn ibias_2 vdd 0 ota1
xintp_2 sump_2 x1p_2 cap_cmim w=51.6u l=51.6u
xintn_2 sumn_2 x1n_2 cap_cmim w=51.6u l=51.6u
xsump_2 topp_2 high sump_2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xsumn_2 topn_2 high sumn_2 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtopp_2 topp_2 0 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xtopn_2 topn_2 0 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xcsp_2 topp_2 platep_2 cap_cmim w=25.78u l=25.78u
xcsn_2 topn_2 platen_2 cap_cmim w=25.78u l=25.78u
* eight reference switches in parallel per side, all selected (P to vrefp, N to vrefn)
xrefp_2 platep_2 0 vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=8
xrefn_2 platen_2 high vrefn 0 sg13_lv_nmos w=6.4u l=0.13u ng=8
* wire estimates as in the integrator
cwsp_2 sump_2 0 5f
cwsn_2 sumn_2 0 5f
cwtp_2 topp_2 0 25f
cwtn_2 topn_2 0 25f
cwxp_2 x1p_2 0 30f
cwxn_2 x1n_2 0 30f

*** Integrator 1, hold network (phi1): sampling capacitors off the summing nodes,
*** integrator 2 sampling x1 onto 0.8 pF per side
xota1 fwdn_1 fwdp_1 x1p_1 x1n_1 0 high high 0 vcm vrefp vrefn ibias_1 vdd 0 ota1
xintp_1 sump_1 x1p_1 cap_cmim w=51.6u l=51.6u
xintn_1 sumn_1 x1n_1 cap_cmim w=51.6u l=51.6u
xsump_1 topp_1 0 sump_1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xsumn_1 topn_1 0 sumn_1 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtopp_1 topp_1 high vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xtopn_1 topn_1 high vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xcsp_1 topp_1 platep_1 cap_cmim w=25.78u l=25.78u
xcsn_1 topn_1 platen_1 cap_cmim w=25.78u l=25.78u
vinp_1 platep_1 0 {vrefn}
vinn_1 platen_1 0 {vrefp}
cwsp_1 sump_1 0 5f
cwsn_1 sumn_1 0 5f
cwtp_1 topp_1 0 25f
cwtn_1 topn_1 0 25f
cwxp_1 x1p_1 0 30f
cwxn_1 x1n_1 0 30f
xldswp_1 x1p_1 boost ldp_1 0 sg13_lv_nmos w=2u l=0.13u ng=1
xldswn_1 x1n_1 boost ldn_1 0 sg13_lv_nmos w=2u l=0.13u ng=1
xldcp_1 ldp_1 ldgp_1 cap_cmim w=23u l=23u
xldcn_1 ldn_1 ldgn_1 cap_cmim w=23u l=23u
xldgp_1 ldgp_1 high vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xldgn_1 ldgn_1 high vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

*** probes, the same for both networks (suffix _1 hold, _2 phi2)
* Differential: series voltage and shunt current injection (Middlebrook) on the wires
* from the summing nodes to the OTA inputs. vm* measure the current into the OTA.
* Common mode: the series resistor xrcm inside the OTA carries the whole CM loop, so the
* series voltage is injected as its Norton pair (v/R out of cmfb, into cmfbgate).
* DC only: the summing nodes and the sense node get their operating point through 1 TH.
vzp_1 sump_1 fwdp_1 dc 0 ac 0
vzn_1 sumn_1 fwdn_1 dc 0 ac 0
izp_1 0 fwdp_1 dc 0 ac 0
izn_1 0 fwdn_1 dc 0 ac 0
vzp_2 sump_2 fwdp_2 dc 0 ac 0
vzn_2 sumn_2 fwdn_2 dc 0 ac 0
izp_2 0 fwdp_2 dc 0 ac 0
izn_2 0 fwdn_2 dc 0 ac 0
icv_1 xota1.cmfb xota1.cmfbgate dc 0 ac 0
ici_1 0 xota1.cmfb dc 0 ac 0
icv_2 xota2.cmfb xota2.cmfbgate dc 0 ac 0
ici_2 0 xota2.cmfb dc 0 ac 0
edcp_1 dcp_1 0 vol='{vrefn}+0.5*(v(x1p_1)-v(x1n_1))'
edcn_1 dcn_1 0 vol='{vrefn}-0.5*(v(x1p_1)-v(x1n_1))'
ldcp_1 dcp_1 sump_1 1e12
ldcn_1 dcn_1 sumn_1 1e12
ecm_1 dccm_1 0 vol='{vrefn}+20*((v(x1p_1)+v(x1n_1))/2-0.6)'
lcm_1 dccm_1 xota1.cmfb 1e12
edcp_2 dcp_2 0 vol='{vrefn}+0.5*(v(x1p_2)-v(x1n_2))'
edcn_2 dcn_2 0 vol='{vrefn}-0.5*(v(x1p_2)-v(x1n_2))'
ldcp_2 dcp_2 sump_2 1e12
ldcn_2 dcn_2 sumn_2 1e12
ecm_2 dccm_2 0 vol='{vrefn}+20*((v(x1p_2)+v(x1n_2))/2-0.6)'
lcm_2 dccm_2 xota2.cmfb 1e12

* small-signal value of the probed resistor, from a copy at the sense-node bias
vrtest rtest 0 dc {vrefn} ac 1
xrtest rtest 0 0 rppd w=0.5u l=4u

.nodeset v(x1p_1)=0.6 v(x1n_1)=0.6 v(x1p_2)=0.6 v(x1n_2)=0.6 v(sump_1)=0.25 v(sumn_1)=0.25
+ v(sump_2)=0.25 v(sumn_2)=0.25 v(xota1.cmfb)=0.25 v(xota2.cmfb)=0.25

.control
save all
* run 1: differential voltage injection
alter @vzp_1[acmag]=0.5
alter @vzn_1[acmag]=-0.5
alter @vzp_2[acmag]=0.5
alter @vzn_2[acmag]=-0.5
ac dec 40 100 2g
let rcm = -1/real(vrtest#branch[0])
set rprobe = $&rcm
alter @vzp_1[acmag]=0
alter @vzn_1[acmag]=0
alter @vzp_2[acmag]=0
alter @vzn_2[acmag]=0

* run 2: differential current injection
alter @izp_1[acmag]=0.5
alter @izn_1[acmag]=-0.5
alter @izp_2[acmag]=0.5
alter @izn_2[acmag]=-0.5
ac dec 40 100 2g
alter @izp_1[acmag]=0
alter @izn_1[acmag]=0
alter @izp_2[acmag]=0
alter @izn_2[acmag]=0

* run 3: common-mode voltage injection, 1 V in series with the resistor
let gprobe = 1/$rprobe
alter @icv_1[acmag]=$&gprobe
alter @icv_2[acmag]=$&gprobe
ac dec 40 100 2g
alter @icv_1[acmag]=0
alter @icv_2[acmag]=0

* run 4: common-mode current injection into the sense node
alter @ici_1[acmag]=1
alter @ici_2[acmag]=1
ac dec 40 100 2g

* loop gains, Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_1 = -(ac1.v(sump_1)-ac1.v(sumn_1))/(ac1.v(fwdp_1)-ac1.v(fwdn_1))
let iy_1 = ac2.vzn_1#branch-ac2.vzp_1#branch
let ti_1 = iy_1/(1-iy_1)
let loop_1 = (tv_1*ti_1-1)/(tv_1+ti_1+2)
let tv_2 = -(ac1.v(sump_2)-ac1.v(sumn_2))/(ac1.v(fwdp_2)-ac1.v(fwdn_2))
let iy_2 = ac2.vzn_2#branch-ac2.vzp_2#branch
let ti_2 = iy_2/(1-iy_2)
let loop_2 = (tv_2*ti_2-1)/(tv_2+ti_2+2)
let cv_1 = -ac3.v(xota1.cmfb)/(ac3.v(xota1.cmfb)+1)
let cx_1 = (v(xota1.cmfb)-v(xota1.cmfbgate))/$rprobe
let ci_1 = (1-cx_1)/cx_1
let cmloop_1 = (cv_1*ci_1-1)/(cv_1+ci_1+2)
let cv_2 = -ac3.v(xota2.cmfb)/(ac3.v(xota2.cmfb)+1)
let cx_2 = (v(xota2.cmfb)-v(xota2.cmfbgate))/$rprobe
let ci_2 = (1-cx_2)/cx_2
let cmloop_2 = (cv_2*ci_2-1)/(cv_2+ci_2+2)
let gain = -(ac1.v(x1p_2)-ac1.v(x1n_2))/(ac1.v(fwdp_2)-ac1.v(fwdn_2))

let mag_1 = db(loop_1)
let mag_2 = db(loop_2)
let cmmag_1 = db(cmloop_1)
let cmmag_2 = db(cmloop_2)
let ph_1 = 180/pi*cph(loop_1)
let ph_2 = 180/pi*cph(loop_2)
let cmph_1 = 180/pi*cph(cmloop_1)
let cmph_2 = 180/pi*cph(cmloop_2)
let gain_db = db(gain)
meas ac fc_hold when mag_1=0 fall=1
meas ac fc_phi2 when mag_2=0 fall=1
meas ac cmfc_hold when cmmag_1=0 fall=1
meas ac cmfc_phi2 when cmmag_2=0 fall=1
meas ac ph_hold find ph_1 at=fc_hold
meas ac ph_phi2 find ph_2 at=fc_phi2
meas ac cmph_hold find cmph_1 at=cmfc_hold
meas ac cmph_phi2 find cmph_2 at=cmfc_phi2
meas ac gbw_hz when gain_db=0 fall=1
meas ac dc_gain_int1_db find gain_db at=100

* worse of the two networks
* margins folded into (-180, 180], since the unwrapped phase may start a turn away
let pm_hold = 180+ph_hold
let pm_phi2 = 180+ph_phi2
let cm_pm_hold = 180+cmph_hold
let cm_pm_phi2 = 180+cmph_phi2
let pm_hold = pm_hold-360*floor((pm_hold+180)/360)
let pm_phi2 = pm_phi2-360*floor((pm_phi2+180)/360)
let cm_pm_hold = cm_pm_hold-360*floor((cm_pm_hold+180)/360)
let cm_pm_phi2 = cm_pm_phi2-360*floor((cm_pm_phi2+180)/360)
let pm_int1_deg = (pm_hold+pm_phi2-abs(pm_hold-pm_phi2))/2
let cm_pm_int1_deg = (cm_pm_hold+cm_pm_phi2-abs(cm_pm_hold-cm_pm_phi2))/2
let gbw_int1_mhz = gbw_hz/1e6
let loop_mhz_phi2 = fc_phi2/1e6
let loop_mhz_hold = fc_hold/1e6
echo probe resistor $rprobe ohm
print pm_hold pm_phi2 cm_pm_hold cm_pm_phi2 loop_mhz_phi2 loop_mhz_hold
print pm_int1_deg
print cm_pm_int1_deg
print gbw_int1_mhz
print dc_gain_int1_db
.endc

* ---------------------------------------------------------------- integrator 2

* Integrator 2 around OTA2, with the loop open at the OTA inputs. The switches sit at their
* phase levels, and the output carries the eight latches and an estimate of the wiring.
.subckt b2_network sump sumn gatep gaten outp outn phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ latchclk x1 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 vrefp vrefn vcm ibias vdd params: hold=0
xota gatep gaten outp outn phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd 0 ota2

* integrating capacitors, 8 units
xintp sump outp cap_cmim w=5.7u l=45.6u
xintn sumn outn cap_cmim w=5.7u l=45.6u

* summing-node switches
xsump topp phi2 sump 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsumn topn phi2 sumn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtopp topp phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xtopn topn phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* x1 capacitors, 16 units, sampled from x1 and joined
xcxp topp bottomxp cap_cmim w=5.7u l=91.2u
xcxn topn bottomxn cap_cmim w=5.7u l=91.2u
xsamplep x1 bottomxp phi1d phi1d_b vdd 0 bootswitch
xsamplen x1 bottomxn phi1d phi1d_b vdd 0 bootswitch
xjoinp bottomxp joint phi2d phi2d_b vdd 0 bootswitch
xjoinn bottomxn joint phi2d phi2d_b vdd 0 bootswitch

* DAC capacitors at n = 4, four units on each reference
xdachp topp bottomhp cap_cmim w=5.7u l=22.8u
xdaclp topp bottomlp cap_cmim w=5.7u l=22.8u
xdachn topn bottomhn cap_cmim w=5.7u l=22.8u
xdacln topn bottomln cap_cmim w=5.7u l=22.8u
xrefhp bottomhp 0 vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xreflp bottomlp vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xrefhn bottomhn 0 vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xrefln bottomln vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* quantizer load
xlatch0 outp outn tap9 tap23 latchclk decision0 vdd 0 latch
xlatch1 outp outn tap11 tap21 latchclk decision1 vdd 0 latch
xlatch2 outp outn tap13 tap19 latchclk decision2 vdd 0 latch
xlatch3 outp outn tap15 tap17 latchclk decision3 vdd 0 latch
xlatch4 outp outn tap17 tap15 latchclk decision4 vdd 0 latch
xlatch5 outp outn tap19 tap13 latchclk decision5 vdd 0 latch
xlatch6 outp outn tap21 tap11 latchclk decision6 vdd 0 latch
xlatch7 outp outn tap23 tap9 latchclk decision7 vdd 0 latch
cwirep outp 0 30f
cwiren outn 0 30f

* DC operating point
* The switched loops have no DC path, so large inductors stand in for them. The summing nodes
* follow the outputs 0.35 V down, and the CMFB gate takes the level the refresh leaves on it.
lsump sump shiftp 1G
lsumn sumn shiftn 1G
vshiftp shiftp outp dc {-(vrefp-vrefn)/2}
vshiftn shiftn outn dc {-(vrefp-vrefn)/2}
lbottomp bottomxp vcm 1G
lbottomn bottomxn vcm 1G
ljoint joint vcm 1G
lcmfb xota.cmfb cmfbset 1G
bcmfb cmfbset 0 v = v(ibias) + (v(outp) + v(outn))/2 - v(vcm)

* A boost capacitor holds no charge in the operating point, so each closed bootswitch gets a
* source across it instead. Open ones see 1 Tohm, which leaves them as they are.
rboostjoinp xjoinp.top boostjoinp {1 + hold*1e12}
vboostjoinp boostjoinp xjoinp.bottom {vdd}
rboostjoinn xjoinn.top boostjoinn {1 + hold*1e12}
vboostjoinn boostjoinn xjoinn.bottom {vdd}
rboostsamplep xsamplep.top boostsamplep {1 + (1-hold)*1e12}
vboostsamplep boostsamplep xsamplep.bottom {vdd}
rboostsamplen xsamplen.top boostsamplen {1 + (1-hold)*1e12}
vboostsamplen boostsamplen xsamplen.bottom {vdd}
rboosthp xota.xjhp.top boosthp {1 + hold*1e12}
vboosthp boosthp xota.xjhp.bottom {vdd}
rboostlp xota.xjlp.top boostlp {1 + hold*1e12}
vboostlp boostlp xota.xjlp.bottom {vdd}
rboosthn xota.xjhn.top boosthn {1 + hold*1e12}
vboosthn boosthn xota.xjhn.bottom {vdd}
rboostln xota.xjln.top boostln {1 + hold*1e12}
vboostln boostln xota.xjln.bottom {vdd}
.ends b2_network

* supplies, references and taps
vb2_vdd b2_vdd 0 {vdd}
vb2_vrefp b2_vrefp 0 {vrefp}
vb2_vrefn b2_vrefn 0 {vrefn}
vb2_vcm b2_vcm 0 {(vrefp+vrefn)/2}
vb2_x1 b2_x1 0 {(vrefp+vrefn)/2}
vb2_tap9 b2_tap9 0 {vrefn+9*(vrefp-vrefn)/32}
vb2_tap11 b2_tap11 0 {vrefn+11*(vrefp-vrefn)/32}
vb2_tap13 b2_tap13 0 {vrefn+13*(vrefp-vrefn)/32}
vb2_tap15 b2_tap15 0 {vrefn+15*(vrefp-vrefn)/32}
vb2_tap17 b2_tap17 0 {vrefn+17*(vrefp-vrefn)/32}
vb2_tap19 b2_tap19 0 {vrefn+19*(vrefp-vrefn)/32}
vb2_tap21 b2_tap21 0 {vrefn+21*(vrefp-vrefn)/32}
vb2_tap23 b2_tap23 0 {vrefn+23*(vrefp-vrefn)/32}

* Each network is built four times: differential loop by Tian's voltage and current injections,
* and the common-mode loop by a current into the CMFB gate and by forcing the outputs.

* phi2 network, differential, voltage injection
xb2_p2v b2_p2v_sump b2_p2v_sumn b2_p2v_gatep b2_p2v_gaten b2_p2v_outp b2_p2v_outn 0 b2_vdd 0 b2_vdd
+ b2_vdd 0 b2_vdd 0 0 b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_p2v_ibias b2_vdd b2_network
vb2_p2v_p b2_p2v_sump b2_p2v_gaten dc 0 ac 1
vb2_p2v_n b2_p2v_sumn b2_p2v_gatep dc 0 ac 1 180

* phi2 network, differential, current injection
xb2_p2i b2_p2i_sump b2_p2i_sumn b2_p2i_gatep b2_p2i_gaten b2_p2i_outp b2_p2i_outn 0 b2_vdd 0 b2_vdd
+ b2_vdd 0 b2_vdd 0 0 b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_p2i_ibias b2_vdd b2_network
xb2_bias0 b2_p2v_ibias b2_p2i_ibias b2_vdd 0 bias
vb2_p2i_p b2_p2i_sump b2_p2i_gaten dc 0
vb2_p2i_n b2_p2i_sumn b2_p2i_gatep dc 0
ib2_p2i_p 0 b2_p2i_gaten dc 0 ac 1
ib2_p2i_n 0 b2_p2i_gatep dc 0 ac 1 180

* phi2 network, common mode, current into the CMFB gate
xb2_p2c b2_p2c_sump b2_p2c_sumn b2_p2c_sumn b2_p2c_sump b2_p2c_outp b2_p2c_outn 0 b2_vdd 0 b2_vdd
+ b2_vdd 0 b2_vdd 0 0 b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_p2c_ibias b2_vdd b2_network
ib2_p2c_cmfb 0 xb2_p2c.xota.cmfb dc 0 ac 1u

* phi2 network, common mode, outputs forced
xb2_p2f b2_p2f_sump b2_p2f_sumn b2_p2f_sumn b2_p2f_sump b2_p2f_outp b2_p2f_outn 0 b2_vdd 0 b2_vdd
+ b2_vdd 0 b2_vdd 0 0 b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_p2f_ibias b2_vdd b2_network
xb2_bias1 b2_p2c_ibias b2_p2f_ibias b2_vdd 0 bias
vb2_p2f_force b2_p2f_force 0 dc 0 ac 1
cb2_p2f_p b2_p2f_force b2_p2f_outp 1
cb2_p2f_n b2_p2f_force b2_p2f_outn 1

* hold network, differential, voltage injection
xb2_h1v b2_h1v_sump b2_h1v_sumn b2_h1v_gatep b2_h1v_gaten b2_h1v_outp b2_h1v_outn b2_vdd 0 b2_vdd 0
+ 0 b2_vdd 0 b2_vdd b2_vdd b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_h1v_ibias b2_vdd b2_network hold=1
vb2_h1v_p b2_h1v_sump b2_h1v_gaten dc 0 ac 1
vb2_h1v_n b2_h1v_sumn b2_h1v_gatep dc 0 ac 1 180

* hold network, differential, current injection
xb2_h1i b2_h1i_sump b2_h1i_sumn b2_h1i_gatep b2_h1i_gaten b2_h1i_outp b2_h1i_outn b2_vdd 0 b2_vdd 0
+ 0 b2_vdd 0 b2_vdd b2_vdd b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_h1i_ibias b2_vdd b2_network hold=1
xb2_bias2 b2_h1v_ibias b2_h1i_ibias b2_vdd 0 bias
vb2_h1i_p b2_h1i_sump b2_h1i_gaten dc 0
vb2_h1i_n b2_h1i_sumn b2_h1i_gatep dc 0
ib2_h1i_p 0 b2_h1i_gaten dc 0 ac 1
ib2_h1i_n 0 b2_h1i_gatep dc 0 ac 1 180

* hold network, common mode, current into the CMFB gate
xb2_h1c b2_h1c_sump b2_h1c_sumn b2_h1c_sumn b2_h1c_sump b2_h1c_outp b2_h1c_outn b2_vdd 0 b2_vdd 0
+ 0 b2_vdd 0 b2_vdd b2_vdd b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_h1c_ibias b2_vdd b2_network hold=1
ib2_h1c_cmfb 0 xb2_h1c.xota.cmfb dc 0 ac 1u

* hold network, common mode, outputs forced
xb2_h1f b2_h1f_sump b2_h1f_sumn b2_h1f_sumn b2_h1f_sump b2_h1f_outp b2_h1f_outn b2_vdd 0 b2_vdd 0
+ 0 b2_vdd 0 b2_vdd b2_vdd b2_x1 b2_tap9 b2_tap11 b2_tap13 b2_tap15 b2_tap17 b2_tap19 b2_tap21 b2_tap23
+ b2_vrefp b2_vrefn b2_vcm b2_h1f_ibias b2_vdd b2_network hold=1
xb2_bias3 b2_h1c_ibias b2_h1f_ibias b2_vdd 0 bias
vb2_h1f_force b2_h1f_force 0 dc 0 ac 1
cb2_h1f_p b2_h1f_force b2_h1f_outp 1
cb2_h1f_n b2_h1f_force b2_h1f_outn 1

.control
set num_threads=1
save b2_p2v_sump b2_p2v_gaten b2_p2v_outp b2_p2v_outn b2_p2v_gatep vb2_p2i_p#branch
+ b2_p2c_outp b2_p2c_outn xb2_p2c.xota.cmfb b2_p2f_outp b2_p2f_outn xb2_p2f.xota.cmfb
+ b2_h1v_sump b2_h1v_gaten b2_h1v_outp b2_h1v_outn b2_h1v_gatep vb2_h1i_p#branch
+ b2_h1c_outp b2_h1c_outn xb2_h1c.xota.cmfb b2_h1f_outp b2_h1f_outn xb2_h1f.xota.cmfb
ac dec 40 10k 3g

* Tian: T = (Tv Ti - 1)/(Tv + Ti + 2)
let b2_tv_phi2 = -v(b2_p2v_sump)/v(b2_p2v_gaten)
let b2_ti_phi2 = -i(vb2_p2i_p)/(i(vb2_p2i_p) + 1)
let b2_t_phi2 = (b2_tv_phi2*b2_ti_phi2 - 1)/(b2_tv_phi2 + b2_ti_phi2 + 2)
let b2_tv_hold = -v(b2_h1v_sump)/v(b2_h1v_gaten)
let b2_ti_hold = -i(vb2_h1i_p)/(i(vb2_h1i_p) + 1)
let b2_t_hold = (b2_tv_hold*b2_ti_hold - 1)/(b2_tv_hold + b2_ti_hold + 2)
let b2_tmag_phi2 = mag(b2_t_phi2)
let b2_tph_phi2 = 180/pi*cph(b2_t_phi2)
let b2_tmag_hold = mag(b2_t_hold)
let b2_tph_hold = 180/pi*cph(b2_t_hold)

* common mode: forward gain from the CMFB gate times the sense ratio
let b2_fwd_phi2 = (v(b2_p2c_outp) + v(b2_p2c_outn))/2/v(xb2_p2c.xota.cmfb)
let b2_sense_phi2 = v(xb2_p2f.xota.cmfb)/((v(b2_p2f_outp) + v(b2_p2f_outn))/2)
let b2_cm_phi2 = -b2_fwd_phi2*b2_sense_phi2
let b2_fwd_hold = (v(b2_h1c_outp) + v(b2_h1c_outn))/2/v(xb2_h1c.xota.cmfb)
let b2_sense_hold = v(xb2_h1f.xota.cmfb)/((v(b2_h1f_outp) + v(b2_h1f_outn))/2)
let b2_cm_hold = -b2_fwd_hold*b2_sense_hold
let b2_cmmag_phi2 = mag(b2_cm_phi2)
let b2_cmph_phi2 = 180/pi*cph(b2_cm_phi2)
let b2_cmmag_hold = mag(b2_cm_hold)
let b2_cmph_hold = 180/pi*cph(b2_cm_hold)

* open-loop OTA gain in the phi2 network
let b2_gain = mag((v(b2_p2v_outp) - v(b2_p2v_outn))/(v(b2_p2v_gatep) - v(b2_p2v_gaten)))
let b2_gain_hold = mag((v(b2_h1v_outp) - v(b2_h1v_outn))/(v(b2_h1v_gatep) - v(b2_h1v_gaten)))

meas ac b2_fc_phi2 when b2_tmag_phi2=1 fall=1
meas ac b2_ph_phi2 find b2_tph_phi2 at=b2_fc_phi2
meas ac b2_fc_hold when b2_tmag_hold=1 fall=1
meas ac b2_ph_hold find b2_tph_hold at=b2_fc_hold
meas ac b2_cmfc_phi2 when b2_cmmag_phi2=1 fall=1
meas ac b2_cmph_phi2_at find b2_cmph_phi2 at=b2_cmfc_phi2
meas ac b2_cmfc_hold when b2_cmmag_hold=1 fall=1
meas ac b2_cmph_hold_at find b2_cmph_hold at=b2_cmfc_hold
meas ac b2_gbw_phi2 when b2_gain=1 fall=1
meas ac b2_gbw_hold when b2_gain_hold=1 fall=1
meas ac b2_a0 find b2_gain at=10k
meas ac b2_a0_hold find b2_gain_hold at=10k

let b2_pm_phi2 = 180 + b2_ph_phi2
let b2_pm_hold = 180 + b2_ph_hold
let b2_cmpm_phi2 = 180 + b2_cmph_phi2_at
let b2_cmpm_hold = 180 + b2_cmph_hold_at
let pm_int2_deg = b2_pm_phi2
if b2_pm_hold < pm_int2_deg
  let pm_int2_deg = b2_pm_hold
end
let cm_pm_int2_deg = b2_cmpm_phi2
if b2_cmpm_hold < cm_pm_int2_deg
  let cm_pm_int2_deg = b2_cmpm_hold
end
let gbw_int2_mhz = b2_gbw_phi2/1e6
if b2_gbw_hold/1e6 < gbw_int2_mhz
  let gbw_int2_mhz = b2_gbw_hold/1e6
end
let dc_gain_int2_db = db(b2_a0)
if db(b2_a0_hold) < dc_gain_int2_db
  let dc_gain_int2_db = db(b2_a0_hold)
end
let b2_fc_phi2_mhz = b2_fc_phi2/1e6
let b2_fc_hold_mhz = b2_fc_hold/1e6
let b2_cmfc_phi2_mhz = b2_cmfc_phi2/1e6
let b2_cmfc_hold_mhz = b2_cmfc_hold/1e6
echo "int2 phi2 network: crossover $&b2_fc_phi2_mhz MHz, PM $&b2_pm_phi2 deg, CM crossover $&b2_cmfc_phi2_mhz MHz, CM PM $&b2_cmpm_phi2 deg"
echo "int2 hold network: crossover $&b2_fc_hold_mhz MHz, PM $&b2_pm_hold deg, CM crossover $&b2_cmfc_hold_mhz MHz, CM PM $&b2_cmpm_hold deg"
let b2_gbw_phi2_mhz = b2_gbw_phi2/1e6
let b2_gbw_hold_mhz = b2_gbw_hold/1e6
echo "int2 OTA unity gain: phi2 network $&b2_gbw_phi2_mhz MHz, hold network $&b2_gbw_hold_mhz MHz"
echo "pm_int2_deg = $&pm_int2_deg"
echo "cm_pm_int2_deg = $&cm_pm_int2_deg"
echo "gbw_int2_mhz = $&gbw_int2_mhz"
echo "dc_gain_int2_db = $&dc_gain_int2_db"
.endc
.end
