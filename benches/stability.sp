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

* ---------------------------------------------------------------- integrator 1

* Each network holds its switches in their phase state, and one bias block feeds both OTAs.
* Both CMFBs are held in the integrate state (sense capacitors only), because a held join (phi1)
* would leave the boosted gates without a DC level.
xbias ibias_hold ibias_integrate vdd 0 bias

* integrate network (phi2): sampling capacitors on the summing nodes, DAC references on
xota_integrate forwardn_integrate forwardp_integrate x1p_integrate x1n_integrate 0 high high 0
+ vcm vrefp vrefn ibias_integrate vdd 0 ota1
xintp_integrate sump_integrate x1p_integrate cap_cmim w=51.6u l=51.6u
xintn_integrate sumn_integrate x1n_integrate cap_cmim w=51.6u l=51.6u
xsump_integrate topp_integrate high sump_integrate 0 sg13_lv_nmos w=6u l=0.13u ng=2
xsumn_integrate topn_integrate high sumn_integrate 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtopp_integrate topp_integrate 0 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xtopn_integrate topn_integrate 0 vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsamplep_integrate topp_integrate platep_integrate cap_cmim w=25.78u l=25.78u
xsamplen_integrate topn_integrate platen_integrate cap_cmim w=25.78u l=25.78u
* eight reference switches in parallel per side, all selected (P to vrefp, N to vrefn)
xrefp_integrate platep_integrate 0 vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=8
xrefn_integrate platen_integrate high vrefn 0 sg13_lv_nmos w=6.4u l=0.13u ng=8
* wire estimates as in the integrator
cwiresp_integrate sump_integrate 0 5f
cwiresn_integrate sumn_integrate 0 5f
cwiretp_integrate topp_integrate 0 25f
cwiretn_integrate topn_integrate 0 25f
cwirexp_integrate x1p_integrate 0 30f
cwirexn_integrate x1n_integrate 0 30f

* hold network (phi1): sampling capacitors off the summing nodes, integrator 2 sampling x1
* onto 0.8 pF per side
xota_hold forwardn_hold forwardp_hold x1p_hold x1n_hold 0 high high 0
+ vcm vrefp vrefn ibias_hold vdd 0 ota1
xintp_hold sump_hold x1p_hold cap_cmim w=51.6u l=51.6u
xintn_hold sumn_hold x1n_hold cap_cmim w=51.6u l=51.6u
xsump_hold topp_hold 0 sump_hold 0 sg13_lv_nmos w=6u l=0.13u ng=2
xsumn_hold topn_hold 0 sumn_hold 0 sg13_lv_nmos w=6u l=0.13u ng=2
xtopp_hold topp_hold high vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xtopn_hold topn_hold high vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xsamplep_hold topp_hold platep_hold cap_cmim w=25.78u l=25.78u
xsamplen_hold topn_hold platen_hold cap_cmim w=25.78u l=25.78u
vplatep_hold platep_hold 0 {vrefn}
vplaten_hold platen_hold 0 {vrefp}
cwiresp_hold sump_hold 0 5f
cwiresn_hold sumn_hold 0 5f
cwiretp_hold topp_hold 0 25f
cwiretn_hold topn_hold 0 25f
cwirexp_hold x1p_hold 0 30f
cwirexn_hold x1n_hold 0 30f
xloadswp_hold x1p_hold boost loadp_hold 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloadswn_hold x1n_hold boost loadn_hold 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloadcp_hold loadp_hold loadgroundp_hold cap_cmim w=23u l=23u
xloadcn_hold loadn_hold loadgroundn_hold cap_cmim w=23u l=23u
xloadgp_hold loadgroundp_hold high vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloadgn_hold loadgroundn_hold high vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* probes, the same in both networks
* Differential: series voltage and shunt current injection (Middlebrook) on the wires from the
* summing nodes to the OTA inputs. The series sources also measure the current into the OTA.
* Common mode: the series resistor xrcm inside the OTA carries the whole CM loop, so the series
* voltage is injected as its Norton pair (v/R out of cmfb, into cmfbgate).
* DC only: the summing nodes and the sense node get their operating point through 1 TH.
vseriesp_hold sump_hold forwardp_hold dc 0 ac 0
vseriesn_hold sumn_hold forwardn_hold dc 0 ac 0
ishuntp_hold 0 forwardp_hold dc 0 ac 0
ishuntn_hold 0 forwardn_hold dc 0 ac 0
icmseries_hold xota_hold.cmfb xota_hold.cmfbgate dc 0 ac 0
icmshunt_hold 0 xota_hold.cmfb dc 0 ac 0
edcp_hold dcp_hold 0 vol='{vrefn}+0.5*(v(x1p_hold)-v(x1n_hold))'
edcn_hold dcn_hold 0 vol='{vrefn}-0.5*(v(x1p_hold)-v(x1n_hold))'
ldcp_hold dcp_hold sump_hold 1e12
ldcn_hold dcn_hold sumn_hold 1e12
ecm_hold dccm_hold 0 vol='{vrefn}+20*((v(x1p_hold)+v(x1n_hold))/2-0.6)'
lcm_hold dccm_hold xota_hold.cmfb 1e12

vseriesp_integrate sump_integrate forwardp_integrate dc 0 ac 0
vseriesn_integrate sumn_integrate forwardn_integrate dc 0 ac 0
ishuntp_integrate 0 forwardp_integrate dc 0 ac 0
ishuntn_integrate 0 forwardn_integrate dc 0 ac 0
icmseries_integrate xota_integrate.cmfb xota_integrate.cmfbgate dc 0 ac 0
icmshunt_integrate 0 xota_integrate.cmfb dc 0 ac 0
edcp_integrate dcp_integrate 0 vol='{vrefn}+0.5*(v(x1p_integrate)-v(x1n_integrate))'
edcn_integrate dcn_integrate 0 vol='{vrefn}-0.5*(v(x1p_integrate)-v(x1n_integrate))'
ldcp_integrate dcp_integrate sump_integrate 1e12
ldcn_integrate dcn_integrate sumn_integrate 1e12
ecm_integrate dccm_integrate 0 vol='{vrefn}+20*((v(x1p_integrate)+v(x1n_integrate))/2-0.6)'
lcm_integrate dccm_integrate xota_integrate.cmfb 1e12

* small-signal value of the probed resistor, from a copy at the sense-node bias
vrtest rtest 0 dc {vrefn} ac 1
xrtest rtest 0 0 rppd w=0.5u l=4u

.nodeset v(x1p_hold)=0.6 v(x1n_hold)=0.6 v(x1p_integrate)=0.6 v(x1n_integrate)=0.6
+ v(sump_hold)=0.25 v(sumn_hold)=0.25 v(sump_integrate)=0.25 v(sumn_integrate)=0.25
+ v(xota_hold.cmfb)=0.25 v(xota_integrate.cmfb)=0.25

.control
save all
set networks = ( hold integrate )

* run 1: differential voltage injection
foreach net $networks
  alter @vseriesp_{$net}[acmag]=0.5
  alter @vseriesn_{$net}[acmag]=-0.5
end
ac dec 40 100 2g
let rcm = -1/real(vrtest#branch[0])
set rprobe = $&rcm
foreach net $networks
  alter @vseriesp_{$net}[acmag]=0
  alter @vseriesn_{$net}[acmag]=0
end

* run 2: differential current injection
foreach net $networks
  alter @ishuntp_{$net}[acmag]=0.5
  alter @ishuntn_{$net}[acmag]=-0.5
end
ac dec 40 100 2g
foreach net $networks
  alter @ishuntp_{$net}[acmag]=0
  alter @ishuntn_{$net}[acmag]=0
end

* run 3: common-mode voltage injection, 1 V in series with the resistor
let gprobe = 1/$rprobe
foreach net $networks
  alter @icmseries_{$net}[acmag]=$&gprobe
end
ac dec 40 100 2g
foreach net $networks
  alter @icmseries_{$net}[acmag]=0
end

* run 4: common-mode current injection into the sense node
foreach net $networks
  alter @icmshunt_{$net}[acmag]=1
end
ac dec 40 100 2g

* loop gains, Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2)
* Margins are folded into (-180, 180], since the unwrapped phase may start a turn away.
foreach net $networks
  let tv = -(ac1.v(sump_{$net})-ac1.v(sumn_{$net}))/(ac1.v(forwardp_{$net})-ac1.v(forwardn_{$net}))
  let iy = ac2.vseriesn_{$net}#branch-ac2.vseriesp_{$net}#branch
  let ti = iy/(1-iy)
  let loopmag = db((tv*ti-1)/(tv+ti+2))
  let loopphase = 180/pi*cph((tv*ti-1)/(tv+ti+2))
  let cv = -ac3.v(xota_{$net}.cmfb)/(ac3.v(xota_{$net}.cmfb)+1)
  let cx = (v(xota_{$net}.cmfb)-v(xota_{$net}.cmfbgate))/$rprobe
  let ci = (1-cx)/cx
  let cmmag = db((cv*ci-1)/(cv+ci+2))
  let cmphase = 180/pi*cph((cv*ci-1)/(cv+ci+2))
  meas ac crossover when loopmag=0 fall=1
  meas ac phase find loopphase at=crossover
  meas ac cmcrossover when cmmag=0 fall=1
  meas ac cmphase_at find cmphase at=cmcrossover
  let margin = 180+phase
  let cmmargin = 180+cmphase_at
  let pm_{$net} = margin-360*floor((margin+180)/360)
  let cm_pm_{$net} = cmmargin-360*floor((cmmargin+180)/360)
  let loop_mhz_{$net} = crossover/1e6
  wrdata loop_int1_$net loopmag loopphase
end

let gain_db = db(-(ac1.v(x1p_integrate)-ac1.v(x1n_integrate))/(ac1.v(forwardp_integrate)-ac1.v(forwardn_integrate)))
meas ac gbw_hz when gain_db=0 fall=1
meas ac dc_gain_int1_db find gain_db at=100

* worse of the two networks
let pm_int1_deg = (pm_hold+pm_integrate-abs(pm_hold-pm_integrate))/2
let cm_pm_int1_deg = (cm_pm_hold+cm_pm_integrate-abs(cm_pm_hold-cm_pm_integrate))/2
let gbw_int1_mhz = gbw_hz/1e6
echo probe resistor $rprobe ohm
print pm_hold pm_integrate cm_pm_hold cm_pm_integrate loop_mhz_integrate loop_mhz_hold
print pm_int1_deg
print cm_pm_int1_deg
print gbw_int1_mhz
print dc_gain_int1_db
.endc

* ---------------------------------------------------------------- integrator 2

* Integrator 2 around OTA2, with the loop open at the OTA inputs. The switches sit at their
* phase levels (hold = 1 for phi1), and the output carries the eight latches and an estimate of
* the wiring.
.subckt integrator2_network sump sumn gatep gaten outp outn ibias vdd params: hold=0
xota gatep gaten outp outn phi1 phi1_b phi2 phi2_b vcm vrefp vrefn ibias vdd 0 ota2

* phases, references and ladder taps
vphi1 phi1 0 {hold*vdd}
vphi1_b phi1_b 0 {(1-hold)*vdd}
vphi2 phi2 0 {(1-hold)*vdd}
vphi2_b phi2_b 0 {hold*vdd}
vlatchclk latchclk 0 {hold*vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {(vrefp+vrefn)/2}
vx1 x1 0 {(vrefp+vrefn)/2}
vtap9 tap9 0 {vrefn+9*(vrefp-vrefn)/32}
vtap11 tap11 0 {vrefn+11*(vrefp-vrefn)/32}
vtap13 tap13 0 {vrefn+13*(vrefp-vrefn)/32}
vtap15 tap15 0 {vrefn+15*(vrefp-vrefn)/32}
vtap17 tap17 0 {vrefn+17*(vrefp-vrefn)/32}
vtap19 tap19 0 {vrefn+19*(vrefp-vrefn)/32}
vtap21 tap21 0 {vrefn+21*(vrefp-vrefn)/32}
vtap23 tap23 0 {vrefn+23*(vrefp-vrefn)/32}

* integrating capacitors, 8 units
xintp sump outp cap_cmim w=5.7u l=45.6u
xintn sumn outn cap_cmim w=5.7u l=45.6u

* summing-node switches
xsump topp phi2 sump 0 sg13_lv_nmos w=4u l=0.13u ng=1
xsumn topn phi2 sumn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xtopp topp phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xtopn topn phi1 vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* x1 capacitors, 16 units, sampled from x1 in phi1d and joined in phi2d
xcxp topp bottomxp cap_cmim w=5.7u l=91.2u
xcxn topn bottomxn cap_cmim w=5.7u l=91.2u
xsamplep x1 bottomxp phi1 phi1_b vdd 0 bootswitch
xsamplen x1 bottomxn phi1 phi1_b vdd 0 bootswitch
xjoinp bottomxp joint phi2 phi2_b vdd 0 bootswitch
xjoinn bottomxn joint phi2 phi2_b vdd 0 bootswitch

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
* follow the outputs' difference about vrefn, and the CMFB sense node sits as far from vrefn as the
* outputs sit from 0.6 V, which is where the refresh leaves it. The summing nodes must not follow
* the outputs' common mode, because that closes a positive loop through the input pair, and
* gmin stepping then fails at ss.
lsump sump shiftp 1G
lsumn sumn shiftn 1G
bshiftp shiftp 0 v = v(vrefn) + (v(outp) - v(outn))/2
bshiftn shiftn 0 v = v(vrefn) - (v(outp) - v(outn))/2
lbottomp bottomxp vcm 1G
lbottomn bottomxn vcm 1G
ljoint joint vcm 1G
lsense xota.cmfb senseset 1G
bsense senseset 0 v = v(vrefn) + (v(outp) + v(outn))/2 - v(vcm)

* A boost capacitor holds no charge in the operating point, so each closed boosted switch gets a
* source across it instead. Open ones see 1 Tohm, which leaves them as they are.
rboostjoinp xjoinp.top boostjoinp {1 + hold*1e12}
vboostjoinp boostjoinp xjoinp.bottom {vdd}
rboostjoinn xjoinn.top boostjoinn {1 + hold*1e12}
vboostjoinn boostjoinn xjoinn.bottom {vdd}
rboostsamplep xsamplep.top boostsamplep {1 + (1-hold)*1e12}
vboostsamplep boostsamplep xsamplep.bottom {vdd}
rboostsamplen xsamplen.top boostsamplen {1 + (1-hold)*1e12}
vboostsamplen boostsamplen xsamplen.bottom {vdd}
rboostcmfbp xota.xboostp.top boostcmfbp {1 + hold*1e12}
vboostcmfbp boostcmfbp xota.xboostp.bottom {vdd}
rboostcmfbn xota.xboostn.top boostcmfbn {1 + hold*1e12}
vboostcmfbn boostcmfbn xota.xboostn.bottom {vdd}
.ends integrator2_network

* Each network is built four times: the differential loop by Tian's voltage and current
* injections, and the common-mode loop, opened at the CMFB sense node, by a current into that
* node and by forcing the outputs. One bias block feeds two copies.
vsupply2 vdd2 0 {vdd}
xbias2_hold ibias_hold_voltage ibias_hold_current vdd2 0 bias
xbias2_integrate ibias_integrate_voltage ibias_integrate_current vdd2 0 bias
xbias2_cmhold ibias_hold_sense ibias_hold_forced vdd2 0 bias
xbias2_cmintegrate ibias_integrate_sense ibias_integrate_forced vdd2 0 bias

* differential, voltage injection
xhold_voltage sump_hold_voltage sumn_hold_voltage gatep_hold_voltage gaten_hold_voltage
+ outp_hold_voltage outn_hold_voltage ibias_hold_voltage vdd2 integrator2_network hold=1
vinjectp_hold sump_hold_voltage gaten_hold_voltage dc 0 ac 1
vinjectn_hold sumn_hold_voltage gatep_hold_voltage dc 0 ac 1 180
xintegrate_voltage sump_integrate_voltage sumn_integrate_voltage gatep_integrate_voltage
+ gaten_integrate_voltage outp_integrate_voltage outn_integrate_voltage ibias_integrate_voltage vdd2
+ integrator2_network hold=0
vinjectp_integrate sump_integrate_voltage gaten_integrate_voltage dc 0 ac 1
vinjectn_integrate sumn_integrate_voltage gatep_integrate_voltage dc 0 ac 1 180

* differential, current injection
xhold_current sump_hold_current sumn_hold_current gatep_hold_current gaten_hold_current
+ outp_hold_current outn_hold_current ibias_hold_current vdd2 integrator2_network hold=1
vprobep_hold sump_hold_current gaten_hold_current dc 0
vproben_hold sumn_hold_current gatep_hold_current dc 0
iinjectp_hold 0 gaten_hold_current dc 0 ac 1
iinjectn_hold 0 gatep_hold_current dc 0 ac 1 180
xintegrate_current sump_integrate_current sumn_integrate_current gatep_integrate_current
+ gaten_integrate_current outp_integrate_current outn_integrate_current ibias_integrate_current vdd2
+ integrator2_network hold=0
vprobep_integrate sump_integrate_current gaten_integrate_current dc 0
vproben_integrate sumn_integrate_current gatep_integrate_current dc 0
iinjectp_integrate 0 gaten_integrate_current dc 0 ac 1
iinjectn_integrate 0 gatep_integrate_current dc 0 ac 1 180

* common mode, current into the sense node
xhold_sense sump_hold_sense sumn_hold_sense sumn_hold_sense sump_hold_sense
+ outp_hold_sense outn_hold_sense ibias_hold_sense vdd2 integrator2_network hold=1
isense_hold 0 xhold_sense.xota.cmfb dc 0 ac 1u
xintegrate_sense sump_integrate_sense sumn_integrate_sense sumn_integrate_sense sump_integrate_sense
+ outp_integrate_sense outn_integrate_sense ibias_integrate_sense vdd2 integrator2_network hold=0
isense_integrate 0 xintegrate_sense.xota.cmfb dc 0 ac 1u

* common mode, outputs forced
xhold_forced sump_hold_forced sumn_hold_forced sumn_hold_forced sump_hold_forced
+ outp_hold_forced outn_hold_forced ibias_hold_forced vdd2 integrator2_network hold=1
vforce_hold force_hold 0 dc 0 ac 1
cforcep_hold force_hold outp_hold_forced 1
cforcen_hold force_hold outn_hold_forced 1
xintegrate_forced sump_integrate_forced sumn_integrate_forced sumn_integrate_forced sump_integrate_forced
+ outp_integrate_forced outn_integrate_forced ibias_integrate_forced vdd2 integrator2_network hold=0
vforce_integrate force_integrate 0 dc 0 ac 1
cforcep_integrate force_integrate outp_integrate_forced 1
cforcen_integrate force_integrate outn_integrate_forced 1

.control
set num_threads=1
set networks = ( hold integrate )
foreach net $networks
  save sump_{$net}_voltage gatep_{$net}_voltage gaten_{$net}_voltage outp_{$net}_voltage outn_{$net}_voltage
  save vprobep_{$net}#branch outp_{$net}_sense outn_{$net}_sense x{$net}_sense.xota.cmfb
  save outp_{$net}_forced outn_{$net}_forced x{$net}_forced.xota.cmfb
end
ac dec 40 10k 3g

foreach net $networks
  * Tian: T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -v(sump_{$net}_voltage)/v(gaten_{$net}_voltage)
  let ti = -i(vprobep_{$net})/(i(vprobep_{$net}) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loop)
  let loopphase = 180/pi*cph(loop)

  * common mode: forward gain from the sense node times the sense ratio
  let forward = (v(outp_{$net}_sense) + v(outn_{$net}_sense))/2/v(x{$net}_sense.xota.cmfb)
  let senseratio = v(x{$net}_forced.xota.cmfb)/((v(outp_{$net}_forced) + v(outn_{$net}_forced))/2)
  let cmloop = -forward*senseratio
  let cmmag = mag(cmloop)
  let cmphase = 180/pi*cph(cmloop)

  * open-loop OTA gain
  let gain = mag((v(outp_{$net}_voltage) - v(outn_{$net}_voltage))/(v(gatep_{$net}_voltage) - v(gaten_{$net}_voltage)))

  meas ac crossover when loopmag=1 fall=1
  meas ac phase find loopphase at=crossover
  meas ac cmcrossover when cmmag=1 fall=1
  meas ac cmphase_at find cmphase at=cmcrossover
  meas ac unity when gain=1 fall=1
  meas ac lowgain find gain at=10k
  let margin = 180 + phase
  let cmmargin = 180 + cmphase_at
  let loopmhz = crossover/1e6
  let cmloopmhz = cmcrossover/1e6
  let gbwmhz = unity/1e6
  let gaindb = db(lowgain)
  echo "integrator 2, $net network: crossover $&loopmhz MHz, PM $&margin deg, CM crossover $&cmloopmhz MHz, CM PM $&cmmargin deg, OTA unity gain $&gbwmhz MHz"
  let pm_{$net} = margin
  let cm_pm_{$net} = cmmargin
  let gbw_mhz_{$net} = gbwmhz
  let gain_db_{$net} = gaindb
  let loopdb = db(loopmag)
  wrdata loop_int2_$net loopdb loopphase
end

* worse of the two networks
let pm_int2_deg = (pm_hold+pm_integrate-abs(pm_hold-pm_integrate))/2
let cm_pm_int2_deg = (cm_pm_hold+cm_pm_integrate-abs(cm_pm_hold-cm_pm_integrate))/2
let gbw_int2_mhz = (gbw_mhz_hold+gbw_mhz_integrate-abs(gbw_mhz_hold-gbw_mhz_integrate))/2
let dc_gain_int2_db = (gain_db_hold+gain_db_integrate-abs(gain_db_hold-gain_db_integrate))/2
echo "pm_int2_deg = $&pm_int2_deg"
echo "cm_pm_int2_deg = $&cm_pm_int2_deg"
echo "gbw_int2_mhz = $&gbw_int2_mhz"
echo "dc_gain_int2_db = $&dc_gain_int2_db"
.endc
.end
