DWA in the loop path: ngspice d_cosim with the Verilator library, kit standard cells around it

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.param vdd=1.2
.param period=97.65625n
.option noinit

* DWA logic with standard-cell inputs and outputs
.subckt dwa_digital therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 dwa_clk dwa_rst_n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pointer0 pointer1 pointer2 vdd vss
xdwa_in0 dwa_t0 therm0 vdd vss sg13g2_buf_1
xdwa_in1 dwa_t1 therm1 vdd vss sg13g2_buf_1
xdwa_in2 dwa_t2 therm2 vdd vss sg13g2_buf_1
xdwa_in3 dwa_t3 therm3 vdd vss sg13g2_buf_1
xdwa_in4 dwa_t4 therm4 vdd vss sg13g2_buf_1
xdwa_in5 dwa_t5 therm5 vdd vss sg13g2_buf_1
xdwa_in6 dwa_t6 therm6 vdd vss sg13g2_buf_1
xdwa_in7 dwa_t7 therm7 vdd vss sg13g2_buf_1
xdwa_clk dwa_c dwa_clk vdd vss sg13g2_buf_1
xdwa_rst dwa_r dwa_rst_n vdd vss sg13g2_buf_1
adwa_adc [dwa_r dwa_c dwa_t7 dwa_t6 dwa_t5 dwa_t4 dwa_t3 dwa_t2 dwa_t1 dwa_t0]
+ [dwa_dr dwa_dc dwa_d7 dwa_d6 dwa_d5 dwa_d4 dwa_d3 dwa_d2 dwa_d1 dwa_d0] dwa_adc
* d_cosim maps the first node of each list to the top bit of its vector
adwa [dwa_dr dwa_dc dwa_d7 dwa_d6 dwa_d5 dwa_d4 dwa_d3 dwa_d2 dwa_d1 dwa_d0]
+ [dwa_dp2 dwa_dp1 dwa_dp0 dwa_ds7 dwa_ds6 dwa_ds5 dwa_ds4 dwa_ds3 dwa_ds2 dwa_ds1 dwa_ds0] dwa_logic
adwa_dac [dwa_ds0 dwa_ds1 dwa_ds2 dwa_ds3 dwa_ds4 dwa_ds5 dwa_ds6 dwa_ds7]
+ [dwa_s0 dwa_s1 dwa_s2 dwa_s3 dwa_s4 dwa_s5 dwa_s6 dwa_s7] dwa_dac
xdwa_out0 sel0 dwa_s0 vdd vss sg13g2_buf_1
xdwa_out1 sel1 dwa_s1 vdd vss sg13g2_buf_1
xdwa_out2 sel2 dwa_s2 vdd vss sg13g2_buf_1
xdwa_out3 sel3 dwa_s3 vdd vss sg13g2_buf_1
xdwa_out4 sel4 dwa_s4 vdd vss sg13g2_buf_1
xdwa_out5 sel5 dwa_s5 vdd vss sg13g2_buf_1
xdwa_out6 sel6 dwa_s6 vdd vss sg13g2_buf_1
xdwa_out7 sel7 dwa_s7 vdd vss sg13g2_buf_1
.model dwa_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dwa_logic d_cosim simulation="$ROOT/build/dwa/dwa_cosim.so" delay=2n
.model dwa_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* pointer, for this check only
adwa_pointer [dwa_dp0 dwa_dp1 dwa_dp2] [dwa_p0 dwa_p1 dwa_p2] dwa_dac
xdwa_pointer0 pointer0 dwa_p0 vdd vss sg13g2_buf_1
xdwa_pointer1 pointer1 dwa_p1 vdd vss sg13g2_buf_1
xdwa_pointer2 pointer2 dwa_p2 vdd vss sg13g2_buf_1
.ends

.subckt drive source out vdd vss
rsource source in 1k
xbuffer out in vdd vss sg13g2_buf_1
.ends

vsupply vdd 0 {vdd}

* reset released mid-cycle, clock edges from one period later
vreset reset_source 0 pwl(0 0 150n 0 150.3n {vdd})
vclock clock_source 0 pulse(0 {vdd} {200n + period} 300p 300p {period/2 - 300p} {period})

* codes 3 4 0 2 5 3 from 210 ns, one a period, with bubbles in codes 2 and 5
vtherm0 therm0_source 0 pwl(0n 0 210n 0 210.3n {vdd} 405.312n {vdd} 405.613n 0 600.625n 0 600.925n {vdd})
vtherm1 therm1_source 0 pwl(0n 0 210n 0 210.3n {vdd} 405.312n {vdd} 405.613n 0 502.969n 0 503.269n {vdd})
vtherm2 therm2_source 0 pwl(0n 0 210n 0 210.3n {vdd} 405.312n {vdd} 405.613n 0 698.281n 0 698.581n {vdd})
vtherm3 therm3_source 0 pwl(0n 0 307.656n 0 307.956n {vdd} 405.312n {vdd} 405.613n 0 600.625n 0 600.925n {vdd} 698.281n {vdd} 698.581n 0)
vtherm4 therm4_source 0 pwl(0n 0 600.625n 0 600.925n {vdd} 698.281n {vdd} 698.581n 0)
vtherm5 therm5_source 0 pwl(0n 0)
vtherm6 therm6_source 0 pwl(0n 0 600.625n 0 600.925n {vdd} 698.281n {vdd} 698.581n 0)
vtherm7 therm7_source 0 pwl(0n 0 502.969n 0 503.269n {vdd} 600.625n {vdd} 600.925n 0)

xdrive_reset reset_source dwa_rst_n vdd 0 drive
xdrive_clock clock_source dwa_clk vdd 0 drive
xdrive0 therm0_source therm0 vdd 0 drive
xdrive1 therm1_source therm1 vdd 0 drive
xdrive2 therm2_source therm2 vdd 0 drive
xdrive3 therm3_source therm3 vdd 0 drive
xdrive4 therm4_source therm4 vdd 0 drive
xdrive5 therm5_source therm5 vdd 0 drive
xdrive6 therm6_source therm6 vdd 0 drive
xdrive7 therm7_source therm7 vdd 0 drive

xdwa therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 dwa_clk dwa_rst_n
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pointer0 pointer1 pointer2 vdd 0 dwa_digital

* unit-driver gates as load
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csel4 sel4 0 10f
csel5 sel5 0 10f
csel6 sel6 0 10f
csel7 sel7 0 10f

.control
set num_threads=1
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pointer0 pointer1 pointer2
tran 0.5n 900n

* resample on a 0.5 ns grid so that a sample is an index
linearize sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 pointer0 pointer1 pointer2
let grid = 0.5n
let half = 0.6
let period = 97.65625n
compose expected_selection values 7 120 0 129 62 193
compose expected_pointer values 3 7 7 1 6 1
let passed = 0
let failed = 0

* pointer cleared during reset
let index = floor(190n / grid)
let pointer = (pointer0[index] gt half) + 2 * (pointer1[index] gt half) + 4 * (pointer2[index] gt half)
if pointer = 0
  let passed = passed + 1
else
  let failed = failed + 1
  echo "reset: pointer $&pointer, expected 0"
end

* selection in each cycle, pointer after its clock edge
let cycle = 0
repeat 6
  let index = floor((200n + cycle * period + 60n) / grid)
  let selection = (sel0[index] gt half) + 2 * (sel1[index] gt half) + 4 * (sel2[index] gt half)
  let selection = selection + 8 * (sel3[index] gt half) + 16 * (sel4[index] gt half)
  let selection = selection + 32 * (sel5[index] gt half) + 64 * (sel6[index] gt half) + 128 * (sel7[index] gt half)
  let expected = expected_selection[cycle]
  if selection = expected
    let passed = passed + 1
  else
    let failed = failed + 1
    echo "cycle $&cycle: selection $&selection, expected $&expected"
  end

  let index = floor((200n + (cycle + 1) * period + 8n) / grid)
  let pointer = (pointer0[index] gt half) + 2 * (pointer1[index] gt half) + 4 * (pointer2[index] gt half)
  let expected = expected_pointer[cycle]
  if pointer = expected
    let passed = passed + 1
  else
    let failed = failed + 1
  end
  echo "cycle $&cycle: pointer $&pointer, expected $&expected"
  let cycle = cycle + 1
end

echo "dwa_cosim: $&passed passed, $&failed failed"
.endc

.end
