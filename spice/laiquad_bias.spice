.subckt laiquad_bias vdd vss nbias vcm vd1 vd2 vd3 vd4 vb1 vb2 vb3 vb4

* beta multiplier core, k = 4
* xp2 is drawn at half the length of xp1 with the same w/l, which halves the load on pg
* and keeps the core's slow pole short. xp1 sets the current density the generator diodes copy.
xp1 pg pg vdd vdd sg13_lv_pmos w=18.75u l=5.5u ng=19 ; 20 uA at 1.07 uA/um, gm/id about 6 (table, l 4), so the diodes copying it sit near 2I/gm 0.33 V
xp2 ng pg ps ps sg13_lv_pmos w=37.5u l=2.75u ng=38 ; k = 4 in w/l
xrs vdd ps vss rsil w=0.5u l=683u ; 9.5 kohm sets 20 uA with k = 4, rsil tc +3100 ppm/K against the mobility
xn1 pg ng vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 5 uA/um, gm/id 5.7 (table, l 4), long for output resistance without a cascode
xn2 ng ng vss vss sg13_lv_nmos w=4u l=4u ng=1 ; matches xn1

* start-up
* run is held low at power-up by xcr and xsl, so xsi injects into ng until the core's own
* current (through xsx) lifts run and the latch opens xsl. Once running, no start-up device
* conducts. xs1 conducts only far below the operating point and keeps the core on in dc.
xsi ng run vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; injects a few uA while run is low
xsx run pg vdd vdd sg13_lv_pmos w=4u l=5.5u ng=1 ; copy of the core current, about 4 uA, flips the latch
xsl run stop vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ; weak pull-down, overpowered by xsx once the core runs
xsp stop run vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ; minimum inverter
xsn stop run vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; minimum inverter
xcr run vss cap_cmim w=5u l=5u ; 37 fF holds run low while vdd ramps
xcs stop vdd cap_cmim w=5u l=5u ; 37 fF lifts stop with vdd
xs1 pg pg ng vss sg13_lv_nmos w=0.15u l=2u ng=1 ; at most 14 nA, removes the zero-current dc solution

* cml tail reference
* The tails of the buffer and the drive take a current of vgs/R with R of rppd, so the swing R*I of
* their rppd loads follows the threshold and not the beta multiplier, whose current falls 30 % at ss_hot.
* xm_vt sits near the density where its vgs does not move with temperature. The loop is its own: it
* shares no device with the core, so the two cannot hold each other off at power-up.
xr_ref rb vss vss rppd w=0.5u l=20u ; about 10.5 kohm, 37 uA at vgs 0.38 V (tt)
xm_vt ra rb vss vss sg13_lv_nmos w=8u l=1u ng=1 ; 4.6 uA/um, vgs 0.38 to 0.43 V over tt and ss at both temperatures
xm_fb rp ra rb vss sg13_lv_nmos w=160u l=0.5u ng=16 ; near weak inversion, so ra stays 0.29 V under vdd at ss_cold
xp_d rp rp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; low overdrive, keeps xp_m saturated at ss_cold
xp_m ra rp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; matches xp_d
xp_t nbias rp vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ; copy for the tail diode
xnb nbias nbias vss vss sg13_lv_nmos w=12u l=1u ng=6 ; the tails' unit, 2u/1u at 9 uA, near weak inversion for a low tail vdsat
xcnb vss nbias vss vss sg13_lv_nmos w=100u l=22.5u ng=10 ; mos cap, 24 pF from 0.36 to 0.47 V and 1.6 nA of gate current at ss: holds nbias
* against vss at 10 MHz, where nbias is about 1.6 kohm at tt (40 ns with it), so the supply current of
* xp_t and the share reaches the tails 2.6 times weaker (nbias ripple 0.25 against 0.10 mV at ss_cold)
* A third of the tail current comes from vdd through xrx1 and xrx2. vgs/R alone leaves R*I 14 % low at
* ff_hot, where vdd is highest, and this share lifts it there as much as it lowers it at ss_cold.
* xcx filters the share's supply ripple; the ripple that the mirror passes is held by xcnb above.
xrx1 vdd nx vss rppd w=0.5u l=41u ; about 21.5 kohm
xrx2 nx nbias vss rppd w=0.5u l=41u ; as xrx1
xcx nx vss cap_cmim w=36.5u l=36.5u ; 2 pF, 21 ns with the two halves
xcra ra vss cap_cmim w=18u l=18u ; 0.5 pF, the loop's dominant pole
* start-up
* xsr leaks into ra while the loop is off. At the operating point it carries about 0.1 % of the
* reference current.
xsr ra rb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1

* drive input level
* a replica of one drive pair device at its resting density, on an rppd drop that scales with the
* reference, so the drive's common source rests near 0.18 V without following vdd
xp_c ncm rp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; half the reference current
xm_rep ncm ncm nrc vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; pair density at rest
xr_cm nrc vss vss rppd w=0.5u l=14u ; about 7.5 kohm
xr_cmf ncm vcm vss rhigh w=0.5u l=20u ; low-pass with xc_cmf
xc_cmf vcm vss cap_cmim w=26u l=26u ; 1 pF

* sink reference
* a branch of its own, so the filter below stays outside the core loop
xp4 nsink pg vdd vdd sg13_lv_pmos w=22.7u l=5.5u ng=23 ; xp1's fingers, 23 of 19, 24 uA, so the sinks give 48 uA and the slow corners keep their trim range
xn3 nsink nsink vss vss sg13_lv_nmos w=64u l=4u ng=16 ; half of a sink

* sink gate filter
* the sink gates themselves are the filter capacitor, about 22 pF
xrf nsink ngf vss rhigh w=1u l=2.1u ; about 3.3 kohm, 75 ns with the sink gates at tt like the first filter, keeps settling inside 2 us at ss_cold

* generator sinks, 48 uA each
* the gates sit only 0.15 to 0.2 V above vss at the slow corners, so the sinks run near weak inversion for a
* low saturation voltage. Below about 0.17 V a wide sink holds its current better than a narrow one of the same area.
* with ss devices and bcs passives, code 0 puts vb at 0.10 to 0.13 V, below saturation. The sink's ripple current
* then parts the two gates of a pair by about 0.5 mV for 10 mV of supply ripple, and no shift fits there.
xk1 vb1 ngf vss vss sg13_lv_nmos w=128u l=4u ng=32 ; 48 uA, twice xn3, vdsat 0.12 V at ss_cold and 0.17 V at ss_hot_bcs
xk2 vb2 ngf vss vss sg13_lv_nmos w=128u l=4u ng=32 ; as xk1
xk3 vb3 ngf vss vss sg13_lv_nmos w=128u l=4u ng=32 ; as xk1
xk4 vb4 ngf vss vss sg13_lv_nmos w=128u l=4u ng=32 ; as xk1

* gate bias level shift
* the sink current through each shift drops the gate bias below its diode, so the quad's folding sources
* keep their saturation headroom. With bcs passives the core current rises and the diode's vsg with it,
* so a rhigh part, which falls further than rsil at bcs, takes back part of that drop. rsil keeps the
* shift rising with temperature as the folding sources need.
xls1 vd1 vm1 vss rsil w=0.5u l=197.6u ; 2.7 kohm, the temperature part of the shift
xlh1 vm1 vb1 vss rhigh w=2u l=3.04u ; 2.2 kohm, 0.24 V with xls1 at tt, sized between ss_hot headroom and ss_hot_bcs trim range
xls2 vd2 vm2 vss rsil w=0.5u l=197.6u ; as xls1
xlh2 vm2 vb2 vss rhigh w=2u l=3.04u ; as xlh1
xls3 vd3 vm3 vss rsil w=0.5u l=197.6u ; as xls1
xlh3 vm3 vb3 vss rhigh w=2u l=3.04u ; as xlh1
xls4 vd4 vm4 vss rsil w=0.5u l=197.6u ; as xls1
xlh4 vm4 vb4 vss rhigh w=2u l=3.04u ; as xlh1

* estimated wire loads
cwpg pg vss 5f
cwng ng vss 5f
cwnsink nsink vss 5f
cwngf ngf vss 5f
cwvd1 vd1 vss 5f
cwvd2 vd2 vss 5f
cwvd3 vd3 vss 5f
cwvd4 vd4 vss 5f
cwvm1 vm1 vss 2f
cwvm2 vm2 vss 2f
cwvm3 vm3 vss 2f
cwvm4 vm4 vss 2f
cwnbias nbias vss 10f
cwra ra vss 2f
cwrb rb vss 2f
cwrp rp vss 5f
cwncm ncm vss 2f
cwvcm vcm vss 5f
cwnx nx vss 2f
cwrun run vss 2f
cwstop stop vss 2f

.ends laiquad_bias
