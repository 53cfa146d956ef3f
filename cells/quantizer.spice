* Flash quantizer: ladder and eight latches

.subckt quantizer x2p x2n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 clk vrefp vrefn vcm vdd vss

xladder vrefp vrefn t9 t11 t13 t15 t17 t19 t21 t23 vcm vss ladder

* comparator i trips at (2i - 7) * 43.75 mV, refp at tap 16 + (2i - 7), refn at tap 16 - (2i - 7)
xl0 x2p x2n t9  t23 clk therm0 vdd vss latch
xl1 x2p x2n t11 t21 clk therm1 vdd vss latch
xl2 x2p x2n t13 t19 clk therm2 vdd vss latch
xl3 x2p x2n t15 t17 clk therm3 vdd vss latch
xl4 x2p x2n t17 t15 clk therm4 vdd vss latch
xl5 x2p x2n t19 t13 clk therm5 vdd vss latch
xl6 x2p x2n t21 t11 clk therm6 vdd vss latch
xl7 x2p x2n t23 t9  clk therm7 vdd vss latch
.ends
