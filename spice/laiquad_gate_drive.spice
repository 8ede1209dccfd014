.subckt laiquad_gate_drive vdd vss outp outn vb1 vb2 vb3 vb4 g1 g2 g3 g4

* chain for g1 and g4
* three inversions, so the chain that follows lo_p takes outn
* The first stage is self-biased through R_b rather than set from a replica, because at ss_cold
* any offset between a replica and the stage grows through the next stages until the last one
* sticks at a rail.
xcinp inp outn cap_cmim w=10u l=10u ; 150 fF, about 0.75 of the buffer swing reaches inp
xrbp a1p inp vss rhigh w=0.5u l=46.2u ; 150 kohm self-bias, a 70 MHz high-pass with C_in and the stage gain
xn1p a1p inp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; at trip, only large-signal gain is left at 2.7 GHz and ss_cold (nmos.csv at 0.59 V: fT 18 GHz at tt)
xp1p a1p inp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; ratio 1.5 for equal large-signal rise and fall at ss_cold
xn2p a2p a1p vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; fan-out 1, lowest delay per unit of gain
xp2p a2p a1p vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; ratio 1.5 as xp1p
xn3p drvp a2p vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; drives two C_c, about 0.2 pF with the bottom plates, 12 fF per um of wn (inverter.csv: about 40 ps)
xp3p drvp a2p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; ratio 1.5 as xp1p

* chain for g2 and g3
xcinn inn outp cap_cmim w=10u l=10u ; as xcinp
xrbn a1n inn vss rhigh w=0.5u l=46.2u ; as xrbp
xn1n a1n inn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as xn1p
xp1n a1n inn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; as xp1p
xn2n a2n a1n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; as xn2p
xp2n a2n a1n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; as xp2p
xn3n drvn a2n vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; as xn3p
xp3n drvn a2n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; as xp3p

* coupling capacitors
* bottom plates face the drivers to keep the gates light
xcc1 g1 drvp cap_cmim w=11.5u l=11.5u ; 200 fF, 0.66 of the drive reaches a 100 fF gate
xcc4 g4 drvp cap_cmim w=11.5u l=11.5u ; as xcc1
xcc2 g2 drvn cap_cmim w=11.5u l=11.5u ; as xcc1
xcc3 g3 drvn cap_cmim w=11.5u l=11.5u ; as xcc1

* gate feeds
* The lo-period mean of a drive carries the supply ripple times its duty, and reaches the gate
* through C_c into R_feed in series with the feed node. Both are kept low for that reason.
* R_feed gives 1.2 ns with C_c and the gate, the shortest that still leaves a pair 0.47 V of
* drive at the end of a half period at 0.5 GHz, ff_hot. C_dec is 4 pF, so the feed node is
* about 4 kohm at 10 MHz.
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
cbinp outn vss 15f
cbinn outp vss 15f
cbdrvp drvp vss 40f
cbdrvn drvn vss 40f
cbdec vdd vss 1.6p

* estimated wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwa1p a1p vss 5f
cwa1n a1n vss 5f
cwa2p a2p vss 5f
cwa2n a2n vss 5f
cwdrvp drvp vss 5f
cwdrvn drvn vss 5f
cwf1 f1 vss 5f
cwf2 f2 vss 5f
cwf3 f3 vss 5f
cwf4 f4 vss 5f
cwg1 g1 vss 5f
cwg2 g2 vss 5f
cwg3 g3 vss 5f
cwg4 g4 vss 5f

.ends laiquad_gate_drive
