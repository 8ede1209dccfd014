laiquad trim array alone, gate bias over all trim codes
* each generator carries its bias block's nominal 40 uA from a bench sink; the code pins follow
* the swept code, so one dc sweep covers all 128 codes

.param code_start=0
vdd vdd 0 {vdd}
vcode code 0 {code_start}

xdut vdd 0 g1 g2 g3 g4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6
+ laiquad_trim_array

isink1 g1 0 40u
isink2 g2 0 40u
isink3 g3 0 40u
isink4 g4 0 40u

* code pins from 0 V or vdd
.func pin(k) {vdd*(floor(v(code)/pow(2, k) + 1e-6) - 2*floor(v(code)/pow(2, k + 1) + 1e-6))}
bc1_0 code1_0 0 v = pin(0)
bc1_1 code1_1 0 v = pin(1)
bc1_2 code1_2 0 v = pin(2)
bc1_3 code1_3 0 v = pin(3)
bc1_4 code1_4 0 v = pin(4)
bc1_5 code1_5 0 v = pin(5)
bc1_6 code1_6 0 v = pin(6)
bc2_0 code2_0 0 v = pin(0)
bc2_1 code2_1 0 v = pin(1)
bc2_2 code2_2 0 v = pin(2)
bc2_3 code2_3 0 v = pin(3)
bc2_4 code2_4 0 v = pin(4)
bc2_5 code2_5 0 v = pin(5)
bc2_6 code2_6 0 v = pin(6)
bc3_0 code3_0 0 v = pin(0)
bc3_1 code3_1 0 v = pin(1)
bc3_2 code3_2 0 v = pin(2)
bc3_3 code3_3 0 v = pin(3)
bc3_4 code3_4 0 v = pin(4)
bc3_5 code3_5 0 v = pin(5)
bc3_6 code3_6 0 v = pin(6)
bc4_0 code4_0 0 v = pin(0)
bc4_1 code4_1 0 v = pin(1)
bc4_2 code4_2 0 v = pin(2)
bc4_3 code4_3 0 v = pin(3)
bc4_4 code4_4 0 v = pin(4)
bc4_5 code4_5 0 v = pin(5)
bc4_6 code4_6 0 v = pin(6)

.control
dc vcode 0 127 1
let code = v(code)
setscale code
set wr_singlescale
set wr_vecnames
wrdata trimsweep.txt v(g1) v(g2) v(g3) v(g4)
.endc
.end
