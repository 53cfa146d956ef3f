Peak gate-source and gate-drain voltage of the boosted switches, both integrators at full-scale input

* supplies and references
vsupply vdd 0 {vdd}
vpos refp_src 0 {vrefp}
rpos refp_src vrefp 5
vneg refn_src 0 {vrefn}
rneg refn_src vrefn 5
xdecp vrefp 0 cap_cmim w=40u l=40u
xdecn vrefn 0 cap_cmim w=40u l=40u

* vcm from a ladder-like tap, 4 kOhm with decoupling
vmid vcm_src 0 {(vrefp+vrefn)/2}
rmid vcm_src vcm 4k
xdecm vcm 0 cap_cmim w=25u l=25u

* bias block, one output for each OTA
xbias ibias1 ibias2 vdd 0 bias

* input at +full scale for four cycles, then at -full scale, through the source resistance
* The step falls in phi2 of cycle 3, while the input switches are off.
vinp_src inp_src 0 pwl(0 {vrefp} 362.969n {vrefp} 363.969n {vrefn})
rinp inp_src vinp 300
vinn_src inn_src 0 pwl(0 {vrefn} 362.969n {vrefn} 363.969n {vrefp})
rinn inn_src vinn 300

* clock phases, 2 ns gap, delayed phases 0.75 ns late, 200 ps edges
vphi1 phi1_src 0 pulse(0 {vdd} 1.000n 0.2n 0.2n 46.628n 97.65625n)
rphi1 phi1_src phi1 20
vphi1_b phi1_b_src 0 pulse({vdd} 0 1.000n 0.2n 0.2n 46.628n 97.65625n)
rphi1_b phi1_b_src phi1_b 20
vphi1d phi1d_src 0 pulse(0 {vdd} 1.750n 0.2n 0.2n 46.628n 97.65625n)
rphi1d phi1d_src phi1d 20
vphi1d_b phi1d_b_src 0 pulse({vdd} 0 1.750n 0.2n 0.2n 46.628n 97.65625n)
rphi1d_b phi1d_b_src phi1d_b 20
vphi2 phi2_src 0 pulse(0 {vdd} 49.828n 0.2n 0.2n 46.628n 97.65625n)
rphi2 phi2_src phi2 20
vphi2_b phi2_b_src 0 pulse({vdd} 0 49.828n 0.2n 0.2n 46.628n 97.65625n)
rphi2_b phi2_b_src phi2_b 20
vphi2d phi2d_src 0 pulse(0 {vdd} 50.578n 0.2n 0.2n 46.628n 97.65625n)
rphi2d phi2d_src phi2d 20
vphi2d_b phi2d_b_src 0 pulse({vdd} 0 50.578n 0.2n 0.2n 46.628n 97.65625n)
rphi2d_b phi2d_b_src phi2d_b 20

* DAC: 4, 4, 8, 8, 8, 8, 0, 0, 0 units selected in cycles 0 to 8, changing 10 ns into phi1
* This is the sequence that the nine-level loop picks for this input from rest, so x1 and x2 settle
* within about 0.18 V a side of 0.6 V as in the modulator runs. Half or all of the plates on the side
* whose input is at vrefp then come back from vrefn, after cycles 0 and 1 and after cycles 4 and 5.
vsellow sellow_src 0 pwl(0 {vdd} 595.938n {vdd} 596.138n 0)
rsellow sellow_src sellow 100
vselhigh selhigh_src 0 pwl(0 0 205.312n 0 205.512n {vdd} 595.938n {vdd} 596.138n 0)
rselhigh selhigh_src selhigh 100

xint1 vinp vinn x1p x1n sellow sellow sellow sellow selhigh selhigh selhigh selhigh
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias1 vdd 0 integrator1
xint2 x1p x1n x2p x2n sellow sellow sellow sellow selhigh selhigh selhigh selhigh
+ phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias2 vdd 0 integrator2

* input load of the eight latches in place of the quantizer
cx2p x2p 0 0.6p
cx2n x2n 0 0.6p

* reset state of both integrators and of their CMFB refresh capacitors
* Integrator 1 is the extraction and integrator 2 the schematic, hence the two forms of the names.
.ic v(x1p)=0.6 v(x1n)=0.6 v(xint1.sump)={vrefn} v(xint1.sumn)={vrefn} v(xint1.xota_cmfb)={vrefn}
+ v(xint1.topp)={vrefn} v(xint1.topn)={vrefn} v(xint1.xota_common)={vrefn}
+ v(xint1.xota_hip)={vrefp} v(xint1.xota_hin)={vrefp} v(xint1.xota_lop)={vrefn} v(xint1.xota_lon)={vrefn}
+ v(x2p)=0.6 v(x2n)=0.6 v(xint2.summingp)={vrefn} v(xint2.summingn)={vrefn} v(xint2.xota.cmfb)={vrefn}
+ v(xint2.topp)={vrefn} v(xint2.topn)={vrefn} v(xint2.xota.common)={vrefn}
+ v(xint2.xota.hip)={vrefp} v(xint2.xota.hin)={vrefp} v(xint2.xota.lop)={vrefn} v(xint2.xota.lon)={vrefn}
+ v(xint2.bottomxp)=0.6 v(xint2.bottomxn)=0.6 v(xint2.joint)=0.6

.control
set num_threads=1
save v(vdd) v(vinp) v(vinn) v(x1p) v(x1n) v(x2p) v(x2n)
+ v(xint1.gatep) v(xint1.gaten)
+ v(xint1.platep0) v(xint1.platep1) v(xint1.platep2) v(xint1.platep3)
+ v(xint1.platep4) v(xint1.platep5) v(xint1.platep6) v(xint1.platep7)
+ v(xint1.platen0) v(xint1.platen1) v(xint1.platen2) v(xint1.platen3)
+ v(xint1.platen4) v(xint1.platen5) v(xint1.platen6) v(xint1.platen7)
+ v(xint1.xota_gatep) v(xint1.xota_gaten) v(xint1.xota_hip) v(xint1.xota_lop) v(xint1.xota_hin) v(xint1.xota_lon)
+ v(xint2.xsamplep.gate) v(xint2.xsamplen.gate) v(xint2.xjoinp.gate) v(xint2.xjoinn.gate)
+ v(xint2.bottomxp) v(xint2.bottomxn) v(xint2.joint)
+ v(xint2.xota.gatep) v(xint2.xota.gaten) v(xint2.xota.hip) v(xint2.xota.lop) v(xint2.xota.hin) v(xint2.xota.lon)
tran 250p 880n 0 250p

* gate against each channel terminal
* The source is the terminal that the booster follows, the drain the far one.
let gs_int1_inp = abs(v(xint1.gatep) - v(vinp))
let gs_int1_inn = abs(v(xint1.gaten) - v(vinn))
let gd_int1_inp = abs(v(xint1.gatep) - v(xint1.platep0))
let gd_int1_inn = abs(v(xint1.gaten) - v(xint1.platen0))
foreach unit 1 2 3 4 5 6 7
  let across = abs(v(xint1.gatep) - v(xint1.platep$unit))
  let gd_int1_inp = (gd_int1_inp + across + abs(gd_int1_inp - across))/2
  let across = abs(v(xint1.gaten) - v(xint1.platen$unit))
  let gd_int1_inn = (gd_int1_inn + across + abs(gd_int1_inn - across))/2
end

let gs_ota1_jhp = abs(v(xint1.xota_gatep) - v(x1p))
let gd_ota1_jhp = abs(v(xint1.xota_gatep) - v(xint1.xota_hip))
let gs_ota1_jlp = abs(v(xint1.xota_gatep) - v(x1p))
let gd_ota1_jlp = abs(v(xint1.xota_gatep) - v(xint1.xota_lop))
let gs_ota1_jhn = abs(v(xint1.xota_gaten) - v(x1n))
let gd_ota1_jhn = abs(v(xint1.xota_gaten) - v(xint1.xota_hin))
let gs_ota1_jln = abs(v(xint1.xota_gaten) - v(x1n))
let gd_ota1_jln = abs(v(xint1.xota_gaten) - v(xint1.xota_lon))

let gs_int2_samplep = abs(v(xint2.xsamplep.gate) - v(x1p))
let gd_int2_samplep = abs(v(xint2.xsamplep.gate) - v(xint2.bottomxp))
let gs_int2_samplen = abs(v(xint2.xsamplen.gate) - v(x1n))
let gd_int2_samplen = abs(v(xint2.xsamplen.gate) - v(xint2.bottomxn))
let gs_int2_joinp = abs(v(xint2.xjoinp.gate) - v(xint2.bottomxp))
let gd_int2_joinp = abs(v(xint2.xjoinp.gate) - v(xint2.joint))
let gs_int2_joinn = abs(v(xint2.xjoinn.gate) - v(xint2.bottomxn))
let gd_int2_joinn = abs(v(xint2.xjoinn.gate) - v(xint2.joint))

let gs_ota2_jhp = abs(v(xint2.xota.gatep) - v(x2p))
let gd_ota2_jhp = abs(v(xint2.xota.gatep) - v(xint2.xota.hip))
let gs_ota2_jlp = abs(v(xint2.xota.gatep) - v(x2p))
let gd_ota2_jlp = abs(v(xint2.xota.gatep) - v(xint2.xota.lop))
let gs_ota2_jhn = abs(v(xint2.xota.gaten) - v(x2n))
let gd_ota2_jhn = abs(v(xint2.xota.gaten) - v(xint2.xota.hin))
let gs_ota2_jln = abs(v(xint2.xota.gaten) - v(x2n))
let gd_ota2_jln = abs(v(xint2.xota.gaten) - v(xint2.xota.lon))

* peaks from cycle 1 on
* Cycle 0 is left out. Released from the .ic values, x1p jumps to about 0.95 V within 1 ns (ss, 1.32 V)
* and lifts OTA1's refresh plate hip to 1.25 V before the first join, which no clocked cycle repeats.
let worst = 0
set switches = ( int1_inp int1_inn ota1_jhp ota1_jlp ota1_jhn ota1_jln )
set switches = ( $switches int2_samplep int2_samplen int2_joinp int2_joinn )
set switches = ( $switches ota2_jhp ota2_jlp ota2_jhn ota2_jln )
foreach switch $switches
  meas tran vgs_{$switch}_v max gs_{$switch} from=97.65625n
  meas tran vgd_{$switch}_v max gd_{$switch} from=97.65625n
  let worst = (worst + vgs_{$switch}_v + abs(worst - vgs_{$switch}_v))/2
  let worst = (worst + vgd_{$switch}_v + abs(worst - vgd_{$switch}_v))/2
end

* drive check
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran x1_high_v max x1 from=97.65625n
meas tran x1_low_v min x1 from=97.65625n
meas tran x2_high_v max x2 from=97.65625n
meas tran x2_low_v min x2 from=97.65625n

meas tran supply_v avg v(vdd)
let stress_ratio = worst/supply_v
print stress_ratio
.endc

.end
