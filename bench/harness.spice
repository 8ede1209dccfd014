* driver, mixer load, code pins and lo source
* a deck defines the vdd node and the parameters code1..code4, lo_freq, lo_run and lo_skew

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.param lo_cm = {vdd - 0.15}
.param lo_period = {1/lo_freq}

xdut vdd 0 lo_p lo_n g1 g2 g3 g4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6
+ code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6
+ code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6
+ code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6
+ laiquad

* mixer load on its own quiet supply
xload g1 g2 g3 g4 vddm mixer_load
vddm vddm 0 {vdd}

* lo: trapezoid with edges of a fifth of the period, 50 ohm a leg
* lo_run = 0 holds lo_p 0.3 V above lo_n; lo_skew delays the falling zero crossing of the differential lo, so its duty is 0.5 + lo_skew/lo_period
* lo_skew moves lo_p's fall and lo_n's rise together, so the two edges stay aligned for any skew up to 0.3 lo_period
* A running lo starts half way up its first edge, where both legs sit at lo_cm, so the operating point
* that a transient starts from sees the lo at its running mean: the buffer's input capacitors then
* hold their running charge and the whole path rests balanced.
vlop lo_p_src 0 pulse({lo_cm + 0.15 - 0.3*lo_run} {lo_cm + 0.15} {-lo_period/10} {lo_period/5} {lo_period/5} {0.3*lo_period + lo_skew} {lo_period})
vlon lo_n_src 0 pulse({lo_cm - 0.15 + 0.3*lo_run} {lo_cm - 0.15} {-lo_period/10} {lo_period/5} {lo_period/5} {0.3*lo_period + lo_skew} {lo_period})
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* code pins from 0 V or vdd
vc1_0 code1_0 0 {vdd*bit(code1, 0)}
vc1_1 code1_1 0 {vdd*bit(code1, 1)}
vc1_2 code1_2 0 {vdd*bit(code1, 2)}
vc1_3 code1_3 0 {vdd*bit(code1, 3)}
vc1_4 code1_4 0 {vdd*bit(code1, 4)}
vc1_5 code1_5 0 {vdd*bit(code1, 5)}
vc1_6 code1_6 0 {vdd*bit(code1, 6)}
vc2_0 code2_0 0 {vdd*bit(code2, 0)}
vc2_1 code2_1 0 {vdd*bit(code2, 1)}
vc2_2 code2_2 0 {vdd*bit(code2, 2)}
vc2_3 code2_3 0 {vdd*bit(code2, 3)}
vc2_4 code2_4 0 {vdd*bit(code2, 4)}
vc2_5 code2_5 0 {vdd*bit(code2, 5)}
vc2_6 code2_6 0 {vdd*bit(code2, 6)}
vc3_0 code3_0 0 {vdd*bit(code3, 0)}
vc3_1 code3_1 0 {vdd*bit(code3, 1)}
vc3_2 code3_2 0 {vdd*bit(code3, 2)}
vc3_3 code3_3 0 {vdd*bit(code3, 3)}
vc3_4 code3_4 0 {vdd*bit(code3, 4)}
vc3_5 code3_5 0 {vdd*bit(code3, 5)}
vc3_6 code3_6 0 {vdd*bit(code3, 6)}
vc4_0 code4_0 0 {vdd*bit(code4, 0)}
vc4_1 code4_1 0 {vdd*bit(code4, 1)}
vc4_2 code4_2 0 {vdd*bit(code4, 2)}
vc4_3 code4_3 0 {vdd*bit(code4, 3)}
vc4_4 code4_4 0 {vdd*bit(code4, 4)}
vc4_5 code4_5 0 {vdd*bit(code4, 5)}
vc4_6 code4_6 0 {vdd*bit(code4, 6)}
