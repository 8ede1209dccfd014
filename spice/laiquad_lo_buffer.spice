.subckt laiquad_lo_buffer vdd vss lo_p lo_n nbias vcm outp outn

* input coupling
* The lo comes in through capacitors and the pair's gates rest on vcm, so with the lo held or absent
* the buffer rests balanced and neither output follows vdd through a pair device in triode.
xcgp gp lo_p cap_cmim w=26u l=26u ; 1 pF, about 0.9 of the lo reaches the pair past its gate capacitance
xcgn gn lo_n cap_cmim w=26u l=26u ; as xcgp
xrgp gp vcm vss rppd w=0.5u l=9.5u ; about 5 kohm, 5 ns with the coupling capacitor, 32 MHz corner far under 0.5 GHz
xrgn gn vcm vss rppd w=0.5u l=9.5u ; as xrgp

* input pair
xm1 mn gp tail1 vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 10 uA/um (nmos.csv: vgs 0.55 V, gm/id 12), tail1 rests near 0.25 V under vcm
xm2 mp gn tail1 vss sg13_lv_nmos w=40u l=0.13u ng=8 ; matches xm1
xtail1 tail1 nbias vss vss sg13_lv_nmos w=172u l=1u ng=86 ; 86 copies of the 2u/1u tail unit at 9.3 uA, 0.8 mA
xrl1 vdd mn vss rppd w=2u l=3.6u ; 500 ohm, 0.4 V a side, enough to steer the second pair fully
xrl2 vdd mp vss rppd w=2u l=3.6u ; matches xrl1

* output pair
* A second pair is needed because the first, with its 500 ohm loads, swings only about 0.48 V at
* ss_cold, too little to steer the drive's 3 mA. Its inputs sit 0.2 V under vdd, so its outputs
* can swing about 0.7 V.
xm3 outn mp tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 0.6 mA a side at balance, 15 uA/um (nmos.csv: vgs 0.58 V, gm/id 11)
xm4 outp mn tail2 vss sg13_lv_nmos w=40u l=0.13u ng=8 ; matches xm3
xtail2 tail2 nbias vss vss sg13_lv_nmos w=260u l=1u ng=130 ; 130 copies of the tail unit, 1.2 mA
xrl3 vdd outn vss rppd w=2u l=4.6u ; 630 ohm, 0.75 V a side with the full tail
xrl4 vdd outp vss rppd w=2u l=4.6u ; matches xrl3

* estimated wire loads
cwgp gp vss 5f
cwgn gn vss 5f
cwmn mn vss 5f
cwmp mp vss 5f
cwn outn vss 5f
cwp outp vss 5f
cwt1 tail1 vss 5f
cwt2 tail2 vss 5f

.ends laiquad_lo_buffer
