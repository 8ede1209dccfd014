Design review
=============

The plan of the driver was reviewed before any circuit existed, by working concrete
cases through it at the worst corner. Each fault below was shown by hand calculation
and the plan was changed. A second reading of the plan added cases 10 and 11. No limit
was eased for any of them.

The first cut departs from the plan in four places. The LO buffer is two CML pairs
(0.8 and 1.2 mA) because one pair swung 0.48 V a side at ss_cold. Each chain's first
stage is biased at its own trip point through 150 kOhm from its output, and the shared
replica is gone. The gate feeds use C_c 200 fF, R_iso 15 kOhm, C_dec 4 pF and R_feed
4 kOhm. The generator sinks take their gate from a reference branch of their own, outside
the core loop. These changes were reviewed again by simulating cases at ss_cold, which
gave cases 12 to 14. Their figures come from those ss_cold simulations of the project's
own decks, and the typical figures of case 14 from ``signoff sim`` runs of ripple and lo2g7
at tt. The whole run quoted in the README reads 2.58 mV for case 12. The figures of the
reworked ripple bench in cases 12 to 14 come from ``signoff sim`` runs of ripple at each
corner. "Covered by" names the row, bench or test that now holds the case; where the part
is not built yet, the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An NMOS beta-multiplier core with rppd spreads the diode's 2I/gm about 2x over
       corners, so the first trim step reaches 1.0 to 1.1 mV at ff_hot and 1.07 mV at
       ss with bcs passives at 85 C.
     - breaks trim_step
     - PMOS core with rsil, generator diodes at the core's L and current density, so
       2I/gm follows 1/(beta_p R). Unit trim width x of about 0.004.
     - trim_range, trim_step and trim_monotonic (trimsweep) at every corner. trimsweep
       ran once at the three crossings from a scratch configuration and met the rows there.
       Keeping the crossings as rows is listed in ``signoff/pending``.
   * - 2
     - VDD ripple at codes 0 and 127 moves pair A's differential bias by about 0.12 mV,
       because the gate feed current flows through generator impedances that differ by
       about 0.66 kOhm.
     - breaks ripple_bias
     - R_iso (rhigh, about 50 kOhm) between each diode and a feed node with C_dec
       (about 2 pF) to VDD.
     - ripple_bias (ripple) at every corner.
   * - 3
     - At ff_hot and 0.5 GHz the gate kickback into a bare 2.6 kOhm feed puts about
       118 mV peak-to-peak on vb and shifts the gate bias by 2.5 to 3.5 mV, differently
       at each code.
     - breaks the residual budget
     - Kickback returns through C_dec behind R_iso. lo997 also runs 0.5 GHz and prints
       the running-minus-rest gate bias shift.
     - lo997 at typical in CI (bias_shift_500m_mv). The 0.5 GHz run at every corner is
       for the datasheet and is not done yet.
   * - 4
     - A per-gate last stage turns a 1 sigma mismatch into about 0.085 ps of edge skew,
       about 0.7 mV of effective offset, which a static trim cannot see.
     - weakens verification
     - One last stage per LO phase drives both gates of that phase, so active timing
       errors are common to a phase. Per-gate elements are passive. This does not make
       the offsets in operation cancel. The per-gate parts (C_c, feeds, switch
       capacitances) differ from gate to gate, and after a static trim the running
       offsets at tt read 1.1 to 5.9 mV per pair, with both pairs of the same sign in five
       of eight samples, so they add at the IF output (i1 - i2 + i3 - i4).
     - The trim nulls the offset in operation (review case R4 below), and the model's
       IIP2 takes both pairs' offsets in operation with their signs (iip2_gain).
   * - 5
     - The pairs share their loads, so pair B's imbalance moves pair A's balance. A
       sample at +4.5 mV and -4.5 mV keeps 0.66 mV after a trim of one pair at a time.
     - breaks residual_voff
     - trim measures the cross-sensitivity and the code search solves both pairs
       together, then measures, searches and applies again.
     - residual_voff_typical and residual_voff on every sample.
       ``tests/test_model.py::test_joint_search_trims_coupled_pairs`` runs opposite-sign
       3 sigma offsets.
   * - 6
     - Settling counted once per time constant. Reaching 0.5 mV from 0.55 V takes about
       7 tau, so the sink filter at ss_cold with wcs parts and a late core start come to
       about 1.9 us against 2 us.
     - breaks the settle margin
     - Every stage budgeted as tau ln(start error / 0.5 mV) at ss_cold with wcs parts.
       Sink filter tau at most 0.15 us there, R_iso C_dec at most 0.1 us.
     - settle and startup (powerup) at every corner.
   * - 7
     - With the LO at rest C_in blocks the DC and the replica holds each first inverter
       at its trip point, so the chains rest in class A at their highest current, in a
       state that changes with the mismatch sample.
     - hides a power state
     - The rest state is stated as it is. No bench assumes that the chains rest at a
       rail.
     - power_at_rest (powerup) at typical.
   * - 8
     - At x = 0.0075 and one unit a finger the array is about 1,040 PMOS, so every
       extracted bench grows from about 190 to 1,200 devices and CI to about 55 minutes.
     - breaks the CI time aim
     - At most 300 drawn MOS in the array, every trim bit built from unit fingers.
     - The array layout comes with the second release and is listed in
       ``signoff/pending``. The schematic count is in the datasheet notes.
   * - 9
     - Voff before trim counted the area terms alone. The kit's dw and dl terms add
       about 1.6 mV at L = 0.13 um, so sigma is about 2.2 mV.
     - weakens the model
     - Budget corrected. The trim bench draws all four kit terms on every device.
     - voff_untrimmed (trim) on every sample. The model's own prediction comes with the
       third release.
   * - 10
     - The ripple bench had no duty error, so the largest term of its budget was never
       exercised. A 15 ps skew is 4 % at 2.7 GHz, which alone gives about 0.11 mV.
     - breaks ripple_bias unseen
     - The ripple bench also runs at 2.7 GHz with the LO skewed until the gates carry the
       largest duty error allowed, and the duty error is held over mismatch samples.
     - ripple_bias (ripple, 1 GHz and 2.7 GHz skewed), ripple_duty (ripple) and
       duty_error (lo2g7, eight samples at every corner).
   * - 11
     - Nothing checked that the two pairs are driven in opposite phase. With the C_c of
       g3 and g4 swapped every row passed while the mixer lost its conversion gain.
     - hides a wiring fault
     - The swing figure is zero unless g1 - g2 and g4 - g3 have the same sign in the
       middle of every half period.
     - lo_swing (lo2g7) at every corner. ``tests/test_post.py`` runs the swapped case.
   * - 12
     - At ss_cold, 2.7 GHz and the skewed LO, pair A's bias moves 2.53 mV at 10 MHz. The
       chains turn VDD ripple into a change of their drive duty (each chain's output,
       averaged over an LO period, moves 77 to 106 mV) and C_c passes about 0.08 of the
       difference between the chains to the gates. Without the skew it is 113 uV. With
       the skew set so that the gates carry 1.65 % of pair duty error it is 5.6 mV, and at
       tt with 1.58 % it is 0.26 mV.
     - breaks ripple_bias at ss_cold and tt
     - None yet. The chains' duty must stop following VDD at ss_cold (more gain, so the
       drive is a clean rail-to-rail square), then C_dec and R_feed are sized again.
     - ripple_bias (ripple) at every corner. The miss stands in ``signoff/pending`` with
       its figure.
   * - 13
     - The ripple record at ss_cold still holds the gates' start-up settling (about 120 ns),
       which a plain tone fit read as 110 uV of ripple against 9 to 28 uV once the drift is
       fitted.
     - weakens verification
     - Each run starts from the state that the run before it ended in, with every node
       that holds charge in the LO path preset and the feeds at the generator outputs.
       The drift over the window is printed and bounded, and the tone is taken over whole
       ripple periods with no fit. At ss_cold the drift is 0.03 mV, against 1.0 to 1.3 mV
       before.
     - ripple_drift (ripple) at every corner. ``tests/test_measure.py`` and
       ``tests/test_post.py`` hold the tone and drift over whole periods.
   * - 14
     - The LO skew of 5.5 ps gives the buffer output 52 % duty at ss_cold, but the
       self-biased first stage pulls the pair duty at the gates back to within 0.51 % of
       50 %, a third of the 1.5 % that duty_error allows under mismatch.
     - weakens verification
     - The skew is searched at each corner from the pair duty measured at the gates,
       about the pair's own mean, until the error lies between 1.58 and 1.8 %. It takes
       14.6 ps at ss_cold, 26 ps at ss_hot and 42 ps at tt. At ff_cold and ff_hot the
       first stage restores the LO duty, and 93 ps leaves at most 0.33 %.
     - ripple_duty (ripple) at every corner. The misses at the fast corners stand in
       ``signoff/pending``.

Review of the first release
---------------------------

The landed first release was read again from its netlists and from one whole CI run. The
cases below are numbered as in that review. Figures for R2 come from ``signoff sim`` runs of
trimsweep at each corner and from ``make crossings``, for R3 from ``signoff run
signoff/trim_array.toml`` and a timed ``signoff sim`` of lo2g7 at tt, for R4 from ``signoff sim`` runs
of trim and ``make running``, for R5 from ``signoff sim`` runs of the reworked ripple bench on the first-release
drive, and for R1 from those runs and from scratch decks of the drives that were tried.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The chains turn supply ripple into duty. At ss_cold with the 2.7 GHz LO pair A's
       bias moves 2.58 mV, and 113 uV without the skew. Once the skew is set from the duty
       at the gates, the miss is 5.58 mV at ss_cold and 0.26 mV at tt.
     - breaks ripple_bias
     - Out of reach after three recorded attempts (the design failure notes "Feed node
       not an AC ground at 10 MHz", "Drive reworks that did not close supply rejection" and
       "Differential converters that the slow corners could not carry"). Converters that
       switch on the zero crossing of the differential LO read 33 to 51 uV at tt and the
       ff corners in scratch runs, but at ss and 1.08 V each following inverter turns
       10 mV of supply into 0.4 to 1.5 % of duty, and the skewed phases differ, so ss_cold
       read 0.95 mV and ss_hot 9.3 mV. A CML last stage left 0.33 V of swing at the gates
       at ss_cold. The first-release chains remain, and in the CI run of commit 6fe627c
       they read 0.30 mV at tt and 5.67 mV at ss_cold.
     - ripple_bias, ripple_duty and ripple_drift (ripple) at every corner. All three
       stand in ``signoff/pending`` with their figures.
   * - R2
     - The gate bias pushes the quad's folding sources into triode. At code 54 the gates
       sit at 0.559 V at tt and the quad current falls 15 % (tt) from code 0 to 127.
     - the driver does not fit its load
     - A level shift below each generator diode, 2.7 kOhm of rsil in series with
       2.2 kOhm of rhigh, carries the 48 uA sink current and drops the gate bias about
       0.24 V at tt. The rhigh part falls further with bcs passives, where the core
       current rises. The sinks are 128 um by 4 um so that they hold their current at
       0.17 V. The folding sources keep 58 mV above their saturation voltage at ss_hot and
       143 mV at tt, the quad current moves at most 3.4 % over the codes, and the trim
       range is 21.9 mV at ss_cold and 23.9 mV at ss with bcs passives at 85 C.
     - quad_headroom (at least 50 mV) and quad_current_trim (at most 5 %), trimsweep at
       every corner and at the crossings (``make crossings``).
   * - R3
     - The array extracts to about 1,650 MOS, one a finger, against about 210 in the rest
       of the driver.
     - breaks the CI time aim
     - The project signs off on its own extracted netlist, Magic's with the parallel unit
       fingers merged (laiquad/merge_fingers.py). It holds 177 devices for Magic's 1,904
       fingers and all of Magic's capacitance, and LVS matches it against the schematic.
       lo2g7 at tt takes 33 s on it against 28 s on the schematic and 340 s unmerged.
       The trim bench's three LO transients a sample, most of CI's time, moved to ``make
       running``, and CI took 1096 s in a fresh clone of commit 6fe627c.
     - lvs and pex (signoff/trim_array.toml); every bench of signoff/laiquad.toml runs
       on it. ``tests/test_merge_fingers.py``.
   * - R4
     - The trim nulls an offset the running mixer does not see: after a static trim the
       offsets with the LO at 1 GHz read 1.1 to 5.9 mV per pair at tt, often of the same
       sign in both pairs.
     - the IIP2 gain cannot reach 20 dB on these codes
     - The trim measures each pair's LO-period-averaged current and its running sensitivity
       with the LO at 1 GHz, from a running state settled in short restarted runs, and the
       model searches the codes that null both pairs' offsets in operation together. In
       ``signoff sim`` runs of trim at each corner (eight samples) the worse pair reads 0.005
       to 0.278 mV after trim, against 1.6 to 17 mV before. Short records agree with records of
       five R_iso C_dec within 0.052 mV at ss_cold (``make running``).
     - residual_voff and residual_voff_typical (trim) on the offset in operation, the static
       offset printed beside it. iip2_gain (model) at every corner.
   * - R5
     - The ripple record is not settled. At ss_cold the pair bias drifts 1.3 mV across
       the 200 ns window, and the 10 MHz figure rests on a cubic drift fit.
     - weakens verification
     - Each ripple run starts from the state the run before it ended in, the tone is
       taken over whole ripple periods with no fit, and the drift over the window is
       printed and bounded.
     - ripple_drift (ripple) at every corner. The misses at ss_hot and ff_hot stand in
       ``signoff/pending``.
   * - R7
     - The IIP2 gain was the model's assumption: the model bench imposed its own one-sigma
       offsets, its offset term read about seven times the transistors', and it had no term
       for the IM2 that follows no offset.
     - the stretch row and the datasheet's IIP2 rest on an unverified model
     - Controlled two-tone runs on transistors at tt (the trim array extracted, the rest
       schematic) separate the mechanisms (``make iip2_controlled``, records of commit
       8c6631e). The model's pair nodes now follow the offsets, which brings its offset term
       from +2.65 to -0.353 µV per mV (model of commit e2d6ae8) against -0.271 µV on
       transistors, and it gains the IF loads' mismatch, the term that no offset trim removes
       (4.25 µV in the model against 5.64 µV on transistors for sample 1's loads). The model bench takes mismatch sample 1's
       own draw at each corner, and a trim on the IM2 aims the offsets where the model's IM2
       vanishes. On transistors it raises sample 1 at tt from 68.0 to 83.2 dBm (``make iip2`` on
       commit e2d6ae8), where the trim on the offsets reaches 71.2 dBm.
     - iip2_gain (model) at every corner. The 20 dB aim on transistors and the IM2 terms the
       model lacks stand in ``signoff/pending``.
   * - R8
     - At ss with bcs passives and 1.08 V, code 0 leaves the generator sinks in triode,
       and 10 mV of ripple moves a pair 0.55 mV.
     - breaks ripple_bias
     - None fits the quad's headroom (four attempts)
     - ripple at the crossings, ``signoff/pending``

Review of the symmetric drive
-----------------------------

This review covers the drive as built in commit 17d43b0: the bias, buffer and drive netlists, the
bench load and the plan's own figures. Small ngspice decks were run on that netlist with the
extracted array and the mixer load. They were AC runs of the rest state with 10 mV of 10 MHz
ripple at every corner and a transient of it at ss_cold, power-up from zero supply with a current kick into the tail
reference at ss_cold, ss_hot and ff_hot, an operating point started from the reference's zero-current state
at every corner, and the 0.5 GHz LO at ss_hot. The skewed 2.7 GHz ripple run and lo2g7 were not
run, so S2 and S3 use the plan's 2.7 GHz figures and a hand budget.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - With the LO at rest, the buffer still rests fully switched. Its tail current follows
       VDD, because the common source of the second pair follows the input that sits at VDD,
       and nbias carries 0.24 to 0.34 mV per 10 mV. So one buffer output moves by R·ΔI (4.5 mV
       per 10 mV at ss_cold). The input coupling has its corner at 10.6 MHz and passes 0.66 of
       this signal, and the drive rests balanced at full gain (2.9). With codes 0 and 127
       and 10 mV at 10 MHz, pair A moves 0.51 mV at tt, 1.10 mV at ss_cold (1.10 mV in the
       transient as well), 0.64 mV at ss_hot, 0.38 mV at ff_cold and 0.22 mV at ff_hot.
       When the supply share of the tail diode is fed from a quiet source, the ss_cold figure
       stays at 1.10 mV, so the share is not the path.
     - breaks ripple_bias at every corner (rest run)
     - Every stage must rest balanced. One way is to AC-couple the buffer input and bias it
       from a level that does not follow VDD, so the held LO does not switch the buffer. With
       both LO legs held at lo_cm, so that the buffer is balanced, pair A reads 9 µV at
       ss_cold and 18 µV at tt. The rest state cannot be fixed in the last stage alone,
       because no input coupling separates 10 MHz from 0.5 GHz by more than their ratio.
     - ripple_bias, rest run of the ripple bench at every corner
   * - S2
     - The drive's tail sits below its saturation voltage, and its drain is not quiet. At
       rest the tail's VDS − VDSAT is +14 mV at ss_cold, −28 mV at tt, −42 mV at ss_hot and
       −81 mV at ff_hot, and go/I is 0.81, 1.51, 1.69 and 3.27 /V against the plan's
       0.8 /V. The plan's running figures leave it at about −18 mV at ss_hot. The buffer
       outputs carry VDD as common mode, and the input coupling passes it, so the common
       source carries 0.24 to 0.42 of the ripple. ΔI/I of the tail is 0.71 % (ss_cold) to
       1.22 % (ff_hot) per 10 mV, and 1.03 % at ss_hot, not 0.5 %. The measured H is 0.097
       to 0.129. The skewed term 0.079·R·I·(ΔI/I)·H is then about 54 µV at ss_cold, 67 µV at
       ss_hot and 65 µV at ff_hot, against the plan's 34 µV. With the generator, feed and sink
       terms (33 µV) the ss_hot budget reaches the 0.1 mV limit.
     - takes the whole margin of ripple_bias in the skewed 2.7 GHz run. The D2 check, printed
       at ss_cold alone, cannot see it.
     - Raise vcm or give the tail a lower VDSAT so that go/I ≤ 0.8 /V at ss_hot and ff_hot.
       The common-mode path of the input coupling cannot be filtered passively for the same
       reason as in S1, so the tail must reject it.
     - the tail's VDS − VDSAT and go/I printed at every corner from lo2g7, ripple_bias in the
       skewed run
   * - S3
     - R·I of the drive at rest is 0.747 V at tt and ss_cold, 0.715 V at ss_hot, 0.773 V at
       ff_cold and 0.692 V at ff_hot. The plan requires at least 0.75 V at both slow corners,
       and ss_hot misses that. The plan's run gives 0.422 V at the gates at ss_hot, 22 mV over
       lo_swing before mismatch. The vgs/R tail loses 5 % of its current from ss_cold to ss_hot
       (2.73 to 2.59 mA).
     - weakens the margin of lo_swing at ss_hot
     - Size R·I for 0.75 V at ss_hot, for example with a slightly larger tail. The tt power at
       rest is 6.53 mW (5.44 mA), which leaves room for about 0.5 mA.
     - lo_swing at every corner, with the stage's R·I printed beside it
   * - D1
     - The swing followed the bias core.
     - answered in part
     - R·I now spreads 1.12× over the corners (0.692 to 0.773 V), where the core tails gave
       1.9×, but ss_hot is 35 mV short of the plan's 0.75 V (S3).
     - lo_swing
   * - D2
     - The tail was a mirror of nbias in triode.
     - not answered at ss_hot and the fast corners
     - The tail has its own near-weak-inversion reference and is saturated only at ss_cold
       (+14 mV). Its VDS − VDSAT is −42 mV at ss_hot and −81 mV at ff_hot (S2).
     - as S2
   * - D3
     - The ripple budget with the LO running was short.
     - answered in the budget, not yet in a run
     - H that includes the feed node measures 0.097 to 0.129, under the 0.14 of the plan. ΔI/I
       is twice the budget (S2), so the skewed term is estimated at 54 to 67 µV. The skewed
       run was not made.
     - ripple_bias, skewed run
   * - D4
     - At rest the last stage was unbalanced.
     - not answered
     - The last stage now rests balanced (both drive drops 0.373 V at tt), but the buffer
       before it rests switched and its ripple is amplified, at 0.22 to 1.10 mV (S1).
     - as S1
   * - D5
     - The feeds drooped at 0.5 GHz.
     - answered
     - At ss_hot the pair's differential gate voltage is 0.47 V when the next LO edge starts
       and 0.40 V 100 ps before the next crossing. The lo_end_500m row requires 0.25 V, and the
       plan estimated 0.30 V. The input coupling droops about 3 % in a half period.
     - lo_end_500m

No fault was found in the start-up or the stability of the vgs/R tail reference. An operating
point started from its zero-current state reaches 34 to 40 µA at every corner, because the leak
(0.06 to 0.4 µA at power-up) removes that state. In a 1 µs ramp the reference reaches 90 % at
0.52 µs (ff_hot) and 1.09 µs (ss_cold). The gates settle within 0.5 mV 0.89 µs (ss_cold) and
0.99 µs (ss_hot) after VDD reaches 1.08 V. A 2 µA, 5 ns kick into the loop's dominant node
overshoots by 1.0 to 1.8 % with no undershoot.

The ripple bench was run afterwards on commit bb5566d (``signoff sim signoff/laiquad.toml
ripple``, nominal devices): the rest run moves pair A 0.515 mV at tt and 1.12 mV at ss_cold, as S1
predicts, while the 1 GHz run reads 0.024 and 0.008 mV. A scratch deck with a 120u/0.3u cascode
under the buffer's second tail, its gate on the reference's ra, still read 0.90 mV at ss_cold,
because at rest the second pair's on device has its gate at VDD and its drain 0.75 V lower, so
it sits in triode and its drain follows the supply. The fix of S1 stays the balanced buffer, and
S1 to S3 stand in ``signoff/pending``.

Changes after the review
------------------------

S1 is fixed. The buffer's input is AC-coupled through 1 pF and its gates rest on vcm through
about 5 kΩ, so every stage rests balanced with the LO held. The harness starts a running LO half
way up its first edge, at its running mean, and the benches hold both LO inputs as well as every
coupling node in their operating points. In ``signoff sim signoff/laiquad.toml ripple`` runs on
the tree of commit 64b4b06 (nominal devices, transistors with the trim array extracted) the rest run reads 0.018 mV at tt, 0.009 mV at
ss_cold and 0.031 mV at ss_hot, and the 1 GHz run 0.026, 0.006 and 0.034 mV.

S3 is answered by loads of 288 Ω in place of 255 Ω. In scratch lo2g7 runs at ss_hot the stage's R·I
rose from 0.738 to 0.825 V and lo_swing from 0.412 to 0.424 V, with no change of power. A tail
13 % larger gave 0.436 V at ss_hot but 7.00 mW at tt, so it was not taken.

S2 is open. The skewed 2.7 GHz run, with the LO skewed 22 % so that the gates see 1.70 to 3.34 %
of duty error, reads 0.141 to 0.224 mV at tt and the slow corners and 0.077 to 0.118 mV at the
fast ones (the clean-clone CI run of commit b2fefc6). Two scratch variants of that run at
ss_cold with the earlier 16 % skew, where it read 0.173 mV, gave little:

.. list-table::
   :header-rows: 1

   * - Variant
     - ripple_bias, skewed run, ss_cold
   * - as built
     - 0.173 mV
   * - supply share filtered by a 7.5 pF MOS capacitor in place of 2 pF
     - 0.160 mV
   * - vcm raised 53 mV (xr_cm 20 µm), the drive's common source 42 mV
     - 0.164 mV
   * - both
     - 0.152 mV

So neither the supply share nor the tail's saturation carries most of the skewed term.

Scratch copies of the skewed run at ss_cold were then made, from the run.sp and cells.spice of the
clean-clone CI run of commit 835dbea (0.224 mV, 22 % skew). In each, one group of parts was moved
onto a clean copy of the supply: the buffer (0.136 mV), the drive's loads (0.192 mV), the tail
reference's mirror and share (0.122 mV), and the buffer with the drive's loads (0.101 mV). So the
skewed term is the drive's duty error times the supply's pull on every tail's current. The pull
comes from the 0.25 mV of ripple that the reference lets onto nbias, and from the common mode of
the buffer's outputs, which reaches the drive's common source through C_in and R_b. A 24 pF MOS
capacitor on nbias (xcnb, commit 0d89d7e) cuts the nbias ripple to 0.10 mV. ``signoff sim
signoff/laiquad.toml ripple`` on that circuit (nominal devices, array extracted) reads 0.103 mV
at tt, 0.153 mV at ss_cold, 0.114 mV at ss_hot, 0.091 mV at ff_cold and 0.060 mV at ff_hot. The
drive's R_b of 5.2 kΩ in place of 50 kΩ (commit 52409e2) passes a fifth of the buffer's
common-mode ripple to the pair at 10 MHz, where 50 kΩ passed 0.7. With it the skewed run reads
0.054 mV at tt and 0.087 mV at ss_cold (clean-clone CI run of commit 97237e8, nominal devices,
array extracted), and every run of the ripple bench is met at all five
corners (Design failures, "The skewed ripple term, traced"). The drive's tail is still below
saturation at rest at four corners, so S2 itself stays open, but the ripple rows no longer
hang on it.

The ripple records had drifted at the fast corners because the slow nodes without a mean
current (the drive's tail gate, nbias and the generator outputs) started from charges taken
at one instant of the LO period. The ripple bench now sets them like the feeds (Design
failures, "A ripple record that drifted at the fast corners").
