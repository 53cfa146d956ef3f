Snirot modulator on transistors, DC input
.include cells/quantizer.spice
.include cells/modulator.spice

.param vin=0
.param period=97.65625n
.param cycles=256

* Cycles before the averages start: 56 in a whole run, a quarter of a short one.
.param warmup={min(56, floor(cycles/4))}
.csparam average_from={warmup*period}
.csparam average_to={cycles*period}

* supply and references, each through its bench wiring
* The supply ramps up in 200 ns and the run starts from all nodes at 0 V, because the operating point of the
* whole circuit does not converge. Start-up is over well before the cycles that are measured.
vsup vdd 0 pwl(0 0 200n {vdd})
vbench vbench 0 pwl(0 0 200n {vdd})
vrp vrefp_s 0 {vrefp}
vrn vrefn_s 0 {vrefn}
rrp vrefp_s vrefp 2
rrn vrefn_s vrefn 2

* input, a fraction vin of full scale, through 100 ohm per side
vip vsp 0 {0.6 + 0.35*vin}
vim vsn 0 {0.6 - 0.35*vin}
rip vsp vinp 100
rim vsn vinn 100

* clock and reset through kit buffers on a bench supply of their own, so that power is the IP's
vck ck0 0 pulse(0 {vdd} 0 0.3n 0.3n {period/2 - 0.3n} {period})
rck ck0 ck1 50
xck clk ck1 vbench 0 sg13g2_buf_2
vrs rs0 0 pwl(0 0 40n 0 40.3n {vdd})
xrs rst_n rs0 vbench 0 sg13g2_buf_1

xmod vinp vinn clk rst_n vrefp vrefn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 dwa_clk vdd 0 modulator

* A digitizing run: trapezoidal integration and reltol 1e-3 halve its CPU time, and the rows that judge
* settling and stability run with the sign-off options. ngspice cuts trtol from 7 to 1 in a deck with XSPICE
* devices, which more than doubles the time points at the clock edges; xtrtol=3 takes part of that back, and
* 7 stopped every run at ff with 'timestep too small'. The step limit stays at 1 ns, below the 2 ns delay of
* the cosimulated DWA. (Design notes, "Whole-circuit run time, XSPICE truncation tolerance".)
.option method=trap reltol=1e-3 klu xtrtol=3
.tran 1n {cycles*period} uic
.control
save v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vsp) v(vsn) v(vdd) v(vrefp_s) v(vrefn_s) i(vsup) i(vrp) i(vrn)
run

* power after the warm-up cycles, from the supply and both references
* The measures stay in this block, because measure cards make ngspice run the whole transient twice in batch mode.
meas tran ivdd avg i(vsup) from=$&average_from to=$&average_to
meas tran ivrefp avg i(vrp) from=$&average_from to=$&average_to
meas tran ivrefn avg i(vrn) from=$&average_from to=$&average_to
meas tran vsupply avg v(vdd) from=$&average_from to=$&average_to
meas tran vpos avg v(vrefp_s) from=$&average_from to=$&average_to
meas tran vneg avg v(vrefn_s) from=$&average_from to=$&average_to
let power_mw = 1000*(-ivdd*vsupply + abs(ivrefp*vpos) + abs(ivrefn*vneg))
echo "power_mw = $&power_mw"

* highest integrator output over the supply, every time point after the warm-up
meas tran x1p_peak max v(xmod.x1p) from=$&average_from to=$&average_to
meas tran x1n_peak max v(xmod.x1n) from=$&average_from to=$&average_to
meas tran x2p_peak max v(xmod.x2p) from=$&average_from to=$&average_to
meas tran x2n_peak max v(xmod.x2n) from=$&average_from to=$&average_to
let x1_peak = (x1p_peak + x1n_peak + abs(x1p_peak - x1n_peak))/2
let x2_peak = (x2p_peak + x2n_peak + abs(x2p_peak - x2n_peak))/2
let x1_peak_ratio = x1_peak/vsupply
let x2_peak_ratio = x2_peak/vsupply
echo "x1_peak_ratio = $&x1_peak_ratio"
echo "x2_peak_ratio = $&x2_peak_ratio"
wrdata codes.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vsp) v(vsn) v(vdd)
.endc
