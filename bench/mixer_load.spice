.subckt mixer_load g1 g2 g3 g4 vddm
* bias from ideal currents through mirrors
* fixed bias voltages let the switch current (source minus transconductor) swing from 0.06 to 1.3 mA over the corners, so both are mirrored from ideal currents instead
ibp vpsrc 0 222u ; 1.5 mA in xsa, ratio 6.8 and not 8 because xsa runs at vsd 0.17 V
xsr vpsrc vpsrc vddm vddm sg13_lv_pmos w=80u l=0.25u ng=8 ; one eighth of xsa
ibn vddm vgm 122u ; 0.5 mA in xgma
xgmr vgm vgm sr 0 sg13_lv_nmos w=5u l=0.5u ng=1 ; one finger of xgma
xdegr sr 0 0 rppd w=0.5u l=2u ; four times xdega, as xgmr is a quarter of xgma

* pmos sources into the folding nodes
* at 1.2 V with the gates at 0.5 V the sources sit at vsd 0.167 V against vdsat 0.164 V.
* the headroom is vdd minus the gate bias minus the switch vsg, so it holds at 1.08 V only while the gate bias follows vdd.
xsa a vpsrc vddm vddm sg13_lv_pmos w=640u l=0.25u ng=64 ; 1.5 mA at 2.3 uA/um, gm/id 14 (table, l 0.25), low vdsat for the 0.17 V left above node a
xsb b vpsrc vddm vddm sg13_lv_pmos w=640u l=0.25u ng=64 ; as xsa

* degenerated transconductor
xgma a vgm sa 0 sg13_lv_nmos w=20u l=0.5u ng=4 ; 0.5 mA at 25 uA/um, vgs 0.57 V, gm/id 6.7 (table, l 0.5)
xgmb b vgm sb 0 sg13_lv_nmos w=20u l=0.5u ng=4 ; as xgma
xdega sa 0 0 rppd w=2u l=2u ; about 290 ohm, near 1/gm of xgma
xdegb sb 0 0 rppd w=2u l=2u ; as xdega

* switching quad
xm1 d1 g1 a vddm sg13_lv_pmos w=88u l=0.13u ng=16 ; 100 fF at the gate with the quad driven in lo phase at 0.5 V, 0.5 mA at rest, gm/id 12.9 (table, l 0.13)
xm2 d2 g2 a vddm sg13_lv_pmos w=88u l=0.13u ng=16 ; as xm1
xm3 d3 g3 b vddm sg13_lv_pmos w=88u l=0.13u ng=16 ; as xm1
xm4 d4 g4 b vddm sg13_lv_pmos w=88u l=0.13u ng=16 ; as xm1

* drain probes
vd1 d1 outp 0
vd2 d2 outn 0
vd3 d3 outp 0
vd4 d4 outn 0

* loads and if capacitors
* the bottom plates of the if capacitors sit on ground, so no plate load is added
xrlp outp 0 0 rppd w=4u l=3u ; about 210 ohm, 0.21 V at 1 mA, keeps the cross-coupling of the pairs near 0.07
xrln outn 0 0 rppd w=4u l=3u ; as xrlp
xcifp outp 0 cap_cmim w=30u l=30u ; 1.35 pF, if corner about 560 MHz
xcifn outn 0 cap_cmim w=30u l=30u ; as xcifp
.ends mixer_load
