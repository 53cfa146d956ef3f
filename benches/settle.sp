Integrator 1 settling after a full-scale DAC step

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

* bias block, with a copy of OTA2's bias diode on its second output
xbias ibias ibias2 vdd 0 bias
xbias2load ibias2 ibias2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* input at -full scale through the source resistance
vinp_src inp_src 0 {vrefn}
rinp inp_src vinp 300
vinn_src inn_src 0 {vrefp}
rinn inn_src vinn 300

* clock phases, 2 ns gap, delayed phases 0.75 ns late, 200 ps edges
* The phi2 phase of cycle 3 (342.8 ns) is held 150 ns longer, so the final value of the
* step can be read in the same run. Everything up to 44 ns after its rising edge is as
* in normal clocking.
vphi1 phi1_src 0 pwl(0 0 1.000n 0 1.200n {vdd} 47.828n {vdd} 48.028n 0 98.656n 0 98.856n {vdd} 145.484n {vdd} 145.684n 0 196.312n 0 196.512n {vdd} 243.141n {vdd} 243.341n 0 293.969n 0 294.169n {vdd} 340.797n {vdd} 340.997n 0 541.625n 0 541.825n {vdd})
rphi1 phi1_src phi1 20
vphi1_b phi1_b_src 0 pwl(0 {vdd} 1.000n {vdd} 1.200n 0 47.828n 0 48.028n {vdd} 98.656n {vdd} 98.856n 0 145.484n 0 145.684n {vdd} 196.312n {vdd} 196.512n 0 243.141n 0 243.341n {vdd} 293.969n {vdd} 294.169n 0 340.797n 0 340.997n {vdd} 541.625n {vdd} 541.825n 0)
rphi1_b phi1_b_src phi1_b 20
vphi1d phi1d_src 0 pwl(0 0 1.750n 0 1.950n {vdd} 48.578n {vdd} 48.778n 0 99.406n 0 99.606n {vdd} 146.234n {vdd} 146.434n 0 197.062n 0 197.262n {vdd} 243.891n {vdd} 244.091n 0 294.719n 0 294.919n {vdd} 341.547n {vdd} 341.747n 0 542.375n 0 542.575n {vdd})
rphi1d phi1d_src phi1d 20
vphi1d_b phi1d_b_src 0 pwl(0 {vdd} 1.750n {vdd} 1.950n 0 48.578n 0 48.778n {vdd} 99.406n {vdd} 99.606n 0 146.234n 0 146.434n {vdd} 197.062n {vdd} 197.262n 0 243.891n 0 244.091n {vdd} 294.719n {vdd} 294.919n 0 341.547n 0 341.747n {vdd} 542.375n {vdd} 542.575n 0)
rphi1d_b phi1d_b_src phi1d_b 20
vphi2 phi2_src 0 pwl(0 0 49.828n 0 50.028n {vdd} 96.656n {vdd} 96.856n 0 147.484n 0 147.684n {vdd} 194.312n {vdd} 194.512n 0 245.141n 0 245.341n {vdd} 291.969n {vdd} 292.169n 0 342.797n 0 342.997n {vdd} 539.625n {vdd} 539.825n 0)
rphi2 phi2_src phi2 20
vphi2_b phi2_b_src 0 pwl(0 {vdd} 49.828n {vdd} 50.028n 0 96.656n 0 96.856n {vdd} 147.484n {vdd} 147.684n 0 194.312n 0 194.512n {vdd} 245.141n {vdd} 245.341n 0 291.969n 0 292.169n {vdd} 342.797n {vdd} 342.997n 0 539.625n 0 539.825n {vdd})
rphi2_b phi2_b_src phi2_b 20
vphi2d phi2d_src 0 pwl(0 0 50.578n 0 50.778n {vdd} 97.406n {vdd} 97.606n 0 148.234n 0 148.434n {vdd} 195.062n {vdd} 195.262n 0 245.891n 0 246.091n {vdd} 292.719n {vdd} 292.919n 0 343.547n 0 343.747n {vdd} 540.375n {vdd} 540.575n 0)
rphi2d phi2d_src phi2d 20
vphi2d_b phi2d_b_src 0 pwl(0 {vdd} 50.578n {vdd} 50.778n 0 97.406n 0 97.606n {vdd} 148.234n {vdd} 148.434n 0 195.062n 0 195.262n {vdd} 245.891n {vdd} 246.091n 0 292.719n 0 292.919n {vdd} 343.547n {vdd} 343.747n 0 540.375n 0 540.575n {vdd})
rphi2d_b phi2d_b_src phi2d_b 20

* DAC: all units deselected (no step) for three cycles, then all selected in cycle 3
vsel sel_src 0 pwl(0 0 304n 0 304.2n {vdd})
rsel sel_src sel 100

xdut vinp vinn x1p x1n sel sel sel sel sel sel sel sel phi1 phi1_b phi1d phi1d_b
+ phi2 phi2_b phi2d phi2d_b vrefp vrefn vcm ibias vdd 0 integrator1

* integrator 2 input load: 0.8 pF per side sampled from x1 in phi1, plates joined in phi2
xloadswp x1p loadp phi1d phi1d_b vdd 0 bootswitch
xloadswn x1n loadn phi1d phi1d_b vdd 0 bootswitch
xloadcp loadp loadvgp cap_cmim w=23u l=23u
xloadcn loadn loadvgn cap_cmim w=23u l=23u
xloadjoin loadp loadn phi2d phi2d_b vdd 0 bootswitch
xloadgp loadvgp vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloadgn loadvgn vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* reset state of the integrator and of the CMFB refresh capacitors
.ic v(x1p)=0.6 v(x1n)=0.6 v(xdut.sump)={vrefn} v(xdut.sumn)={vrefn} v(xdut.xota_cmfb)={vrefn}
+ v(xdut.topp)={vrefn} v(xdut.topn)={vrefn} v(xdut.xota_common)={vrefn}
+ v(xdut.xota_hip)={vrefp} v(xdut.xota_hin)={vrefp} v(xdut.xota_lop)={vrefn} v(xdut.xota_lon)={vrefn}
+ v(loadp)=0.6 v(loadn)=0.6

.control
save v(x1p) v(x1n) v(vinn) v(xdut.platen0) v(xdut.gaten)
tran 20p 560n
let step = v(x1p) - v(x1n)
let gate_source = abs(v(xdut.gaten) - v(vinn))
let gate_drain = abs(v(xdut.gaten) - v(xdut.platen0))
meas tran start_v find step at=342.7n
meas tran early_v find step at=382.797n
meas tran final_v find step at=535n
let error_pct = 100 * abs(early_v - final_v) / abs(final_v - start_v)
let step_v = final_v - start_v
meas tran vgs_peak_v max gate_source
meas tran vgd_peak_v max gate_drain
print step_v
print error_pct
wrdata step step
.endc

.end
