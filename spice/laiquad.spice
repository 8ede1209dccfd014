.subckt laiquad vdd vss lo_p lo_n g1 g2 g3 g4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code2_0
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1
+ code3_2 code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2
+ code4_3 code4_4 code4_5 code4_6

xbias vdd vss nbias vcm vd1 vd2 vd3 vd4 vb1 vb2 vb3 vb4 laiquad_bias
xbuf vdd vss lo_p lo_n nbias vcm outp outn laiquad_lo_buffer
xdrive vdd vss outp outn nbias vcm vb1 vb2 vb3 vb4 g1 g2 g3 g4 laiquad_gate_drive
xtrim vdd vss vd1 vd2 vd3 vd4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code2_0
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1
+ code3_2 code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2
+ code4_3 code4_4 code4_5 code4_6
+ laiquad_trim_array
.ends laiquad
