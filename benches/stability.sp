Loop gain of the integrator OTAs, differential and common mode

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

.end
