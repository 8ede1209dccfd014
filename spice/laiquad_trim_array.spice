.subckt laiquad_trim_array vdd vss vb1 vb2 vb3 vb4
+ code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code2_0
+ code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code3_0 code3_1
+ code3_2 code3_3 code3_4 code3_5 code3_6 code4_0 code4_1 code4_2
+ code4_3 code4_4 code4_5 code4_6

xg1 vdd vss vb1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 laiquad_trim_generator
xg2 vdd vss vb2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 laiquad_trim_generator
xg3 vdd vss vb3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 laiquad_trim_generator
xg4 vdd vss vb4 code4_0 code4_1 code4_2 code4_3 code4_4 code4_5 code4_6 laiquad_trim_generator

.ends laiquad_trim_array

.subckt laiquad_trim_generator vdd vss vb c0 c1 c2 c3 c4 c5 c6

* diode, 250 units
* the diode and every trim bit are built of the same 0.15 um fingers at one length, so the unit
* step tracks the diode over corners and bit k is exactly 2^k units. A set bit ties its trim
* gate to vb and a clear bit parks it at vdd, so the switches carry no dc current.
xd vb vb vdd vdd sg13_lv_pmos w=37.5u l=5.5u ng=250 ; 40 uA at 1.07 uA/um like the core's xp1, 2I/gm 0.33 V at tt

* bit 0
xt0 vb t0 vdd vdd sg13_lv_pmos w=0.15u l=5.5u ng=1 ; one unit, x = 1/250, first step about 0.65 mV at tt
xip0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; local inverter, minimum size, static pin
xin0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; local inverter, minimum size
xso0 t0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; parks the trim gate at vdd, no dc current
xsn0 t0 c0 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; pass to vb, with xsp0 because an nmos alone is marginal at vb 0.39 V, ss_cold
xsp0 t0 cb0 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; pass to vb, pmos half

* bit 1
xt1 vb t1 vdd vdd sg13_lv_pmos w=0.3u l=5.5u ng=2 ; 2 units of 0.15 um, x = 2/250
xip1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso1 t1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn1 t1 c1 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp1 t1 cb1 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

* bit 2
xt2 vb t2 vdd vdd sg13_lv_pmos w=0.6u l=5.5u ng=4 ; 4 units of 0.15 um, x = 4/250
xip2 cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso2 t2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn2 t2 c2 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp2 t2 cb2 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

* bit 3
xt3 vb t3 vdd vdd sg13_lv_pmos w=1.2u l=5.5u ng=8 ; 8 units of 0.15 um, x = 8/250
xip3 cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso3 t3 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn3 t3 c3 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp3 t3 cb3 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

* bit 4
xt4 vb t4 vdd vdd sg13_lv_pmos w=2.4u l=5.5u ng=16 ; 16 units of 0.15 um, x = 16/250
xip4 cb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin4 cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso4 t4 c4 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn4 t4 c4 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp4 t4 cb4 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

* bit 5
xt5 vb t5 vdd vdd sg13_lv_pmos w=4.8u l=5.5u ng=32 ; 32 units of 0.15 um, x = 32/250
xip5 cb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin5 cb5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso5 t5 c5 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn5 t5 c5 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp5 t5 cb5 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

* bit 6
xt6 vb t6 vdd vdd sg13_lv_pmos w=9.6u l=5.5u ng=64 ; 64 units of 0.15 um, x = 64/250
xip6 cb6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; as bit 0
xin6 cb6 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as bit 0
xso6 t6 c6 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0
xsn6 t6 c6 vb vss sg13_lv_nmos w=0.3u l=0.3u ng=1 ; as bit 0
xsp6 t6 cb6 vb vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 ; as bit 0

.ends laiquad_trim_generator
