.subckt laiquad_gate_drive vdd vss outp outn nbias vcm vb1 vb2 vb3 vb4 g1 g2 g3 g4

* input coupling
* The pair's inputs are biased from vcm, which the bias block holds against vss, so the common
* source and the tail's drain stay quiet under supply ripple and the stage rests balanced with the
* lo held.
xcinp inp outn cap_cmim w=14u l=14u ; 300 fF, 0.75 of the buffer swing reaches the pair
xcinn inn outp cap_cmim w=14u l=14u ; as xcinp
* R_b is kept short because the buffer's outputs follow vdd in common mode: with C_in it passes a
* fifth of that to the pair at 10 MHz, where 50 kohm passed 0.7, and the common source and the
* tail's current followed it (skewed ripple run at ss_cold 0.086 against 0.153 mV, scratch)
xrbp inp vcm vss rhigh w=0.5u l=1.5u ; about 5.2 kohm, 1.9 ns with C_in and the pair, 40 % droop in a 0.5 GHz half period
xrbn inn vcm vss rhigh w=0.5u l=1.5u ; as xrbp

* differential pair
* drvp drives g1 and g4, which follow lo_p, so it is the drain of the device fed from outn
xmp drvp inp cs vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 35 uA/um at rest
xmn drvn inn cs vss sg13_lv_nmos w=40u l=0.13u ng=8 ; matches xmp
xrlp vdd drvp vss rppd w=4u l=4.07u ; about 288 ohm, R*I 0.86 V at tt and 0.82 V at ss_hot, where the tail is 5 % down
xrln vdd drvn vss rppd w=4u l=4.07u ; matches xrlp

* tail
* the tail gate is filtered so the lo at the common source does not reach the other tails on nbias
xrtf nbias ntf vss rhigh w=0.5u l=10u ; about 33 kohm
xctf ntf vss cap_cmim w=26u l=26u ; 1 pF
xmtail cs ntf vss vss sg13_lv_nmos w=736u l=1u ng=368 ; 368 copies of the tail unit, 3.0 mA

* coupling capacitors
* bottom plates face the drive to keep the gates light
xcc1 g1 drvp cap_cmim w=14u l=14u ; 300 fF, 0.72 of the drive reaches a 100 fF gate
xcc4 g4 drvp cap_cmim w=14u l=14u ; as xcc1
xcc2 g2 drvn cap_cmim w=14u l=14u ; as xcc1
xcc3 g3 drvn cap_cmim w=14u l=14u ; as xcc1

* gate feeds
* The lo-period mean of a drive reaches the gate through C_c into R_feed in series with the feed
* node, so both are kept low. C_dec is 4 pF, so the feed node is about 4 kohm at 10 MHz.
xriso1 vb1 f1 vss rhigh w=0.5u l=4.53u ; 15 kohm, 60 ns with C_dec, 91 ns at ss_cold and wcs
xriso2 vb2 f2 vss rhigh w=0.5u l=4.53u ; as xriso1
xriso3 vb3 f3 vss rhigh w=0.5u l=4.53u ; as xriso1
xriso4 vb4 f4 vss rhigh w=0.5u l=4.53u ; as xriso1
xcdec1 f1 vdd cap_cmim w=51.6u l=51.6u ; 4 pF, returns feed and lo currents to vdd rather than through vb
xcdec2 f2 vdd cap_cmim w=51.6u l=51.6u ; as xcdec1
xcdec3 f3 vdd cap_cmim w=51.6u l=51.6u ; as xcdec1
xcdec4 f4 vdd cap_cmim w=51.6u l=51.6u ; as xcdec1
xrfeed1 f1 g1 vss rhigh w=1u l=2.6u ; 4 kohm
xrfeed2 f2 g2 vss rhigh w=1u l=2.6u ; as xrfeed1
xrfeed3 f3 g3 vss rhigh w=1u l=2.6u ; as xrfeed1
xrfeed4 f4 g4 vss rhigh w=1u l=2.6u ; as xrfeed1

* estimated bottom-plate loads, 10 % of each cmim
cbinp outn vss 30f
cbinn outp vss 30f
cbdrvp drvp vss 60f
cbdrvn drvn vss 60f
cbdec vdd vss 1.6p
cbtf ntf vss 100f

* estimated wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwdrvp drvp vss 10f
cwdrvn drvn vss 10f
cwcs cs vss 10f
cwf1 f1 vss 5f
cwf2 f2 vss 5f
cwf3 f3 vss 5f
cwf4 f4 vss 5f
cwg1 g1 vss 5f
cwg2 g2 vss 5f
cwg3 g3 vss 5f
cwg4 g4 vss 5f

.ends laiquad_gate_drive
