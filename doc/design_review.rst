.. ----------------------------------------------------------------------------
.. design_review.rst  review findings of the architecture and their cover
.. ----------------------------------------------------------------------------

=======================================
romer-sense design review of the plan
=======================================

1. Findings
===========

The plan was broken by working concrete cases through it at the worst corner
with real loads and parasitics. The figures in sections 1 and 2 were
calculated from the plan's own numbers and were not simulated. Section 3
gives figures of the channel bench at ss_cold on the schematic. Every finding below changed the plan, and no
requirement was eased. The table gives each failing case, its severity, the
change made and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At 6 pF and ss 105 C an 80 uA OTA gives gm of about 0.47 mS, so the
       estimate time constant is 2.1 us in a 3.3 us window and the level shift
       cannot recover the 20% left. The parasitic shift reaches -1.1 to -1.8%.
     - row missed (parasitic)
     - gm of at least 1.0 mS at ss 105 C (OTA near 220 uA), az cut to four
       ticks so the estimate runs 4.2 us, estimate residue budgeted
     - parasitic bench at every corner, with the estimate residue at 6 pF
       printed (parasitic.estimate_residue_6p_pct)
   * - 2
     - With the outputs tied to the inputs in az and vout on vo, the stored
       input error reappears at the output at unity gain, so the offset is not
       removed.
     - row at risk (offset), technique wrong
     - vout held at VCM during az, so Cf stores the OTA offset (modified CLS)
     - offset bench (30 mismatch samples); the storage bench (row storage)
       puts 5 mV in series with one OTA input at every corner
   * - 3
     - Standard-Vt transmission gates at VCM barely conduct at ss, -40 C and
       1.62 V, and the az switch inside the unity loop then leaves 5 to 25
       degrees of phase margin with 6 pF.
     - block fails at ss_cold
     - lvt transmission gates on every switch at VCM, vo, vout or C_H; the az
       loop switch sized from its phase margin with 6 pF; C_CLS kept off vo in
       az
     - stability bench (az configuration, 6 pF) at ss_cold;
       benches/ctcore_switch.sp prints the on-resistance at VCM
   * - 4
     - In reset hd and VALID were high with C_H never charged, rng was forced
       low so the first sample could clip, and VALID rose while the buffer was
       still slewing.
     - corrupted samples flagged valid
     - tre and tr high in reset with hd and VALID low, rng follows the
       synchroniser, VALID one tick after hd and only from the first complete
       sample, RST_N held low for the start-up time
     - channel bench from a supply ramp (channel.first_valid_us,
       channel.first_err_pct); sequencer testbench in tb/
   * - 5
     - In the open-loop gap between tre and hd the buffer clips, and hd then
       kicks the C_H top plate past a rail, where the off tre switch conducts
       at ff 105 C. tre and tr rising together dump the clipped output onto
       vout during the level shift.
     - risk (nonlinearity, offset at ff_hot)
     - tr rises half a tick after tre, the buffer input is kept inside the
       rails in the gap, the track starts with the level shift
     - transfer bench (nonlinearity rows and transfer.top_excursion_mv), offset
       bench
   * - 6
     - The hold capacitors joined vout at tick 26, leaving 1.4 us to settle
       their step at 6 pF instead of 3.6 us.
     - risk (parasitic)
     - track starts at tick 20.5, so the step settles over 3.3 us
     - parasitic bench at ss_hot
   * - 7
     - At 1.62 V both amplifiers reach VCM +/- 0.4 V with about 55 mV over
       Vdsat. The buffer's flip-around error is not corrected by CLS, so a
       gain under 50 dB at the swing ends costs 0.3 to 0.6% nonlinearity.
     - risk (nonlinearity at ss_cold)
     - ota_fd at least 55 dB and shbuf at least 60 dB over VCM +/- 0.42 V at
       ss, -40 C, 1.62 V
     - transfer bench at ss_cold; the gain over the swing in the OTA bench
   * - 8
     - An NMOS input pair at VCM = 0.81 V leaves 0.12 to 0.19 V for the tail
       at ss, -40 C.
     - risk (gm loss feeds finding 1)
     - nfet_01v8_lvt input pair with a single tail device
     - tail Vds printed by the OTA bench at ss_cold
   * - 9
     - With VEXC present first, the PMOS that passes VEXC has its source in an
       n-well at VDD, forward biased by up to 0.9 V, so VEXC powers VDD.
     - risk (latch-up, start-up)
     - n-well of every PMOS that passes VEXC tied to VEXC
     - startup bench with VEXC at 0.9 V from t = 0 (startup.vexc_leak_ua)
   * - 10
     - The noise budget left out the kT/C of the az switch and the kit's
       flicker over the 8.3 us between samples, which bring the estimate to
       about 1.06 aF/rtHz at 105 C.
     - stretch row at risk
     - both lines added to the budget, stretch marked at risk, levers named
     - noise bench. tests/test_noise.py holds a switched RC and a white
       source folded at fs. Until the review of the signed-off channel
       (case 17 of section 6) nothing pinned the parts of the estimate
       itself; tests/test_noisebench.py now does
   * - 11
     - A whole-channel period was budgeted at 5 s of CPU, and the faults,
       the standard-cell supply bench and extraction were not counted.
     - risk (CI time)
     - budget recounted, static points as one staircase a range, the first
       whole-channel run measures the cost of a period
     - CI wall time and the CPU cost of a period in the README

2. Second review
================

A second reading of the plan and the specification found the cases below.
Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cf measured in the same run as the sensitivity would, once the core is
       extracted, include any wiring between sense node and vout, so a 2 fF
       stray would lower the low-range sensitivity by 6.6% while the bench
       reported no error.
     - row blind (sens_low, sens_high)
     - the benches take Cf from one cap_mim_m3_1 of the bank's size, alone,
       simulated at the same corner without wiring or switches
     - transfer and channel benches (benches/fixture.spice)
   * - 2
     - 100 fF in the low range saturates the estimate, and the level shift
       then drives vout towards VCM +/- 1.6 V, beyond both rails.
     - risk (reliability, range change)
     - a strobed comparator ends the estimate of an overloaded period, which
       then keeps vout on vo (section 5)
     - range bench, which starts from 100 fF in the low range and prints
       range.rail_margin_mv (row range_rails); overload bench
   * - 3
     - The gain budget used the mid-swing OTA gain for the estimate, while the
       estimate ends at VCM +/- 0.4 V, and the parasitic bench stated no dC,
       so a small dC would hide a shift of about -1.2%.
     - row at risk (parasitic)
     - OTA gain of at least 70 dB averaged from VCM to VCM +/- 0.42 V; the
       parasitic sensitivity is the slope between -25 and +25 fF
     - parasitic bench; the OTA bench prints the averaged gain

3. Change after the first whole signoff run
===========================================

The reset state changed after the first whole-channel runs, and the change
was worked through the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - At ss_cold the sense nodes leave reset at 0.57 V, because the OTA
       outputs overshoot while the CMFB integrator winds up and azi ties the
       sense nodes to them. The lvt pair then has no tail headroom and the
       sense-node common mode recovers by about 30 mV a period.
     - rows missed at ss_cold (inl_low, parasitic)
     - re is high in reset as well as az, so the sense nodes are held at VCM
       through azi, re and az, and re opens on the first rising edge after
       the release, one tick before the first sample phase. az and re are
       high together only in reset, where no charge is being kept.
     - transfer and parasitic benches at ss_cold; the sequencer testbench
       checks the new reset level and the first edge of re

4. Review of the first channel
==============================

The first channel on the schematic was read again against its benches and
code, and each case below was shown on it. Every repair came with the test
or run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The start-up figure was timed against the run's own final current and
       clamped at zero. With the start-up device tied off the reference stays
       near 2 pA, and the row still read met.
     - row blind (startup)
     - settling is the time after which the current stays within 5% of its
       final value and inside its design range of 4 to 24 uA, or the whole
       run if it never does; the fast ramp is timed from its start, with no
       clamp; the final current of each ramp and their agreement are rows
     - startup bench at every corner (rows startup, startup_iref,
       startup_agree); planted fault startup_off (fails = "spec:startup");
       tests/test_startup.py
   * - 14
     - range_toggle compared the eighth held sample with the ninth, so a
       channel that ignores RANGE and sits clipped read 0% FS, and one 60% FS
       off but creeping by 0.5% a sample passed.
     - row blind (range_toggle)
     - the eighth sample after each toggle is judged against VEXC dC/Cf with
       Cf from the lone unit of the same run, at 20 fF after each toggle, and
       the settled outputs of both ranges give the 4:1 step
     - range bench (rows range_toggle and range_step); known-answer cases
       in tests/cases/ and tests/test_post_cases.py; the range figure read
       199%, 56.5% and 60% FS when the bench's table at tt (schematic) was
       rewritten by a scratch script into a clipped, a creeping and a
       range-blind output
   * - 15
     - Six judged figures were pinned by no test: err8_pct taking the better
       direction, the settled sample from the wrong conversion, the rail
       margin from one side only, shift_pct inverted, a factor of 2 or the
       wrong sample in post.offset, and pm_sh from the track configuration
       alone.
     - figures unpinned
     - known-answer tables written by tests/cases/make_cases.py, tests that
       assert each judged figure, every worst-pick with unequal values in
       both orders
     - tests/test_post_cases.py, tests/test_stability.py; each of the six
       changes was applied to a scratch copy of the code and failed a test
   * - 16
     - range_sync and rng had no reset, and the Icarus reset test exempted
       rng, which without the exemption printed "rng is x after reset".
     - unknown output after reset
     - both are reset, and rng still follows RANGE through the synchroniser
       while RST_N is low; the exemption is removed
     - tb/seq_reset_tb.sv (row logic_reset); tb/seq_tb.sv (row
       sequence_bench)
   * - 17
     - The two gain-boost amplifiers of ota_fd and the VCM buffer of bias are
       feedback amplifiers whose stability was not shown.
     - risk (stability)
     - booster loops probed by their closed and held impedances at the fold
       nodes, the VCM buffer by its closed-loop transfer from the divider
     - stability bench in every phase with 2 and 6 pF (rows stab_boost and
       stab_vcm, at least 45 degrees); tests/test_loop.py checks both
       methods against known loops
   * - 18
     - The crossings of the specification's ranges were not run.
     - risk (corners)
     - each block's shortest bench runs at ss -40 C and ff 105 C at 1.62 V,
       and with the passives against the transistors
     - make crossings (benches/crossings.toml), recorded in the design notes
   * - 19
     - The offset was 28.4 mV as mean plus 3 sigma (CI run of commit
       a61406c, schematic), set by the PMOS half of the auto-zero switch and
       its dummies on the sense nodes.
     - row missed (offset)
     - the inner leg of the auto-zero switch is a lone 4/0.15 lvt nfet with
       no dummy
     - offset bench (30 mismatch samples); the sample-phase margin at 2 and
       6 pF in the stability bench; the storage bench (row storage) holds the
       output change per mV of input offset in series with one OTA input

5. Overload change
==================

The overload change (a window comparator on the OTA outputs, and a sequencer
that keeps vout on vo through an overloaded period) was reviewed twice from
the specification and the plan with the change alone: first as proposed,
then as built. Figures in the failing cases were calculated by the
reviewers from the plan and were not simulated. The comparator was built as a continuous comparator with a
transparent latch instead of a dynamic latch (design note 8.1), its input is
constrained against the rising edge that launches the strobe, and an
overloaded period holds instead of tracking (design note 8.4).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - With VTH at 0.34 VDD above VCM, an input near twice full scale at ss
       -40 C 1.62 V is judged from a compressed estimate, is not flagged,
       and the level shift drives vout to 1.69 V and -0.07 V.
     - row missed (rails)
     - VTH lowered into the OTA's swing; it is now 9/11 of VDD, 0.52 V above
       VCM at 1.62 V (see 26), with a 3 sigma offset of about 12 mV
     - ovd bench (rows ovd_fs_margin, ovd_offset_pos, ovd_offset_neg);
       overload and range benches (rows overload_rails, range_rails)
   * - 21
     - Inputs between the buffer's swing and VTH are converted normally, so
       their samples clip in the sample-and-hold with VALID high (26 to 34
       fF at ss -40 C 1.62 V as first proposed).
     - corrupted sample flagged valid (input beyond full scale)
     - none: VTH cannot move closer to full scale, because the full-scale
       estimate at cap low and 1.62 V is 0.47 V a side (see 26). Inputs from
       full scale up to about 1.5 times it at ss, 1.4 at tt and 1.3 at ff
       are converted without a flag and may clip.
     - ovd bench prints the threshold and the full-scale estimate at each
       corner; left open as a limit of the range
   * - 22
     - A threshold that is a fixed fraction of VDD reaches the overload
       estimate at 1.8 and 1.98 V.
     - risk (rails at 1.8 and 1.98 V)
     - the overload estimate is measured at every corner against VTH
     - overload bench at every corner (100 fF reaches 0.84 V a side at
       ff_hot against VTH 0.63 V, schematic, before the core was drawn)
   * - 23
     - ree's decision at 19.0 would need the ovl bit captured at that same
       edge, so an overload followed by a normal period could close ree and
       ls together.
     - corrupted sample flagged valid
     - st from 18.0 to 18.5 and one register ovl_reg loaded at 18.5, used by
       ree, re, ls, tre, tr and hd
     - tb/seq_tb.sv (row sequence_bench): non-overlap pairs at every half
       tick through every order of normal and overloaded periods
   * - 24
     - VALID and OVER decoded from the decision of the current period switch
       half a tick early, over a held sample of the period before.
     - corrupted sample flagged valid
     - over_held loaded from ovl_reg when hd closes at 31.5, and VALID and
       OVER decoded from it; reset clears both
     - tb/seq_tb.sv checks VALID and OVER against the held sample's own
       period; tb/seq_reset_tb.sv with OVL unknown until the first strobe
   * - 25
     - The hold capacitors carry the clipped overload sample into the next
       period. Built as first proposed, the second of two overloaded periods
       pushed the C_H bottom plate to -0.41 V and dumped it onto vout, 5 mV
       below VSS at ss_cold (overload bench, schematic).
     - row missed (overload_rails)
     - an overloaded period does not track: hd stays closed and tre and tr
       stay open, so OUT keeps the last normal sample while OVER is high
     - overload bench at every corner (+100 fF, then -25 fF, -100 fF and
       +25 fF; rows overload_rails, overload_recovery, overload_flags)
   * - 26
     - VTH tracks VDD but full scale does not. At the crossing of ss -40 C
       1.62 V with R and C low, the full-scale estimate (0.473 V a side) is
       above VTH at 0.27 VDD (0.436 V), so the ends of the transfer are
       flagged OVER.
     - row missed at a crossing
     - VTH at 9/11 of VDD (0.32 VDD above VCM)
     - ovd bench at the crossings (make crossings): full-scale margin 42 mV
       there, and 157 to 174 mV at the signoff corners (schematic, CI run of
       commit 5066875); row
       ovd_fs_margin_low_supply holds the ovd bench at ff_hot with VDD at
       1.62 V
   * - 27
     - dC that moves from below full scale at the strobe to an overload
       before tr opens (about 7 fF/us, for example a 100 fF ring near
       13 kHz) saturates vo in the level shift, drives vout past both rails
       and is held with VALID high.
     - risk (input moving within a period)
     - none in this change: the sensor is sampled once a period and the
       bench sensor holds dC from tick 2; a second check late in the level
       shift is left open
     - not covered; recorded here
   * - 28
     - An overload in the first period after reset would let C_H take the
       clipped estimate, since reset leaves tre and tr closed.
     - none as built
     - no change: the release edge counts as tick 30, so tre and tr open and
       hd closes before the first period
     - tb/seq_tb.sv checks the edges after the release
   * - 29
     - A reset of range_sync and rng would contradict rng following RANGE
       during reset, and could run the first period in the wrong range.
     - none as built
     - no change: range_sync is cleared by RST_N itself and fills in the two
       clocks before the release, and rng takes it at 0.5 of the first
       period, before az opens
     - tb/seq_tb.sv holds RANGE high through reset and checks rng at every
       half tick
   * - 30
     - The OVER port was described as marking a held overloaded sample,
       while the held sample is the last normal one.
     - cosmetic
     - OVER is described as flagging a slot whose conversion was
       overloaded, with OUTP - OUTN repeating the last normal sample
     - README port table

6. Review over the whole specified range
========================================

The channel signed off at four corners was run at a fifth process corner,
at the kit's skewed corners outside CI and on input sequences that its
benches had never used. The cases below were found there, on the extraction
of the drawn core with every other cell as its schematic, and each changed
the plan. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - fs, 1.62 V, 105 C with R and C low: Cf is 23.8 fF, so +/-25 fF asks
       +/-0.946 V differential, and the held output compressed by 2% FS at
       its ends (inl_low 0.89, inl_high 0.82, range_toggle 0.54% FS). On the
       first ping-pong hold the released pair's top plate was driven to the
       rails at the hand-over and the transfer bench read inl_high 6.79% FS
       there (design note 14.1).
     - rows missed inside the specified range
     - fifth locked corner fs_hot; the released top plate is held on VCM
       from the new holder's hde to its own tre, and each top plate carries
       a second capacitor charged on VCM that halves the buffer input's jump
       (design notes 14.1 to 14.3)
     - every row at fs_hot (signoff/romer.toml and signoff/ctcore.toml);
       make crossings at sf and fs, both supply and both temperature ends
       (design note 17)
   * - 32
     - Alternating +/-25 fF at tt: the level shift cut the gain error only 3
       to 4 times, because C_H was recharged from the previous sample through
       C_CLS (vo ended the level shift 0.197 V from VCM after a reversal).
     - technique weakened; 0.12% FS of memory a full-scale step
     - ping-pong hold, whose tracking pair has its top plate on VCM and
       follows vout from the estimate on (design note 13.1)
     - square bench at every corner (rows square, square_vo); a scratch
       copy with the tracking pair's top plates on the buffer inputs read
       square_pct -1.8e5% at tt
   * - 33
     - sf, 1.98 V, 105 C and sf, 1.62 V, -40 C with R and C high: the first
       sample after a +/-100 fF overload read +69.8% and +30.4% off with
       VALID high, because the p-side booster's output fell to VSS and was
       still short of its working point when azi opened.
     - wrong sample flagged valid
     - an overloaded period enters its sample phase early, at the rising
       edge after the decision, so every saturated node has the rest of the
       period to come back; no booster clamp was needed (design note 15)
     - overload bench at every corner (row overload_recovery) and at the
       crossings sf_hot_high_rc_high and sf_cold_low_rc_high (-0.56% and
       -0.60%)
   * - 34
     - A shock after the strobe (dC 20 fF at 18.5, then rising to 53 or
       100 fF by tr) was held as 1.385 V with VALID high, and drove vout to
       1.73 V and -0.15 V on a 1.62 V supply.
     - wrong sample flagged valid; junctions forward-biased
     - a second comparator on vout (OVLV) and both comparators watched at
       every half tick from 21.5 to 30.5; a decision opens ls at once and
       starts the early sample phase
     - shock bench at every corner (rows shock, shock_rails, shock_lead);
       tb/seq_tb.sv takes a shock at every watched half tick; a scratch copy
       with OVLV tied to VSS gave flag_errors 2 and a vout margin of -96.2 mV
       at tt. shock_rails stays missed at fs_hot after three attempts
       (design note 17.2, signoff/pending)
   * - 35
     - Reset at ss_cold: the OTA outputs held VCM at 1.49 V, the lone azi
       nfet was cut off, and the first sample phase after a 6 us reset ended
       with the sense nodes 168 mV below VCM. The cause was the OTA's slow
       CMFB capacitor, tied to VSS, which started at 0 V and held the
       outputs high through reset.
     - first sample at risk
     - re stays open in reset, and the slow CMFB capacitor is split between
       the rails so that it starts near its working point (design note 15)
     - startup bench at every corner (row startup_sense_cm, +/-50 mV); the
       same bench before the split read -244.5 mV at ss_cold
   * - 36
     - Eight changes to the noise estimate's code, the sample instant moved
       from 17.5 to 2.5 ticks, the model bench's loop gain read at 200 Hz
       and the model's static output with its sign flipped all passed every
       test.
     - judged figures unpinned
     - an ngspice known answer of the capacitance measure, parts of similar
       size each asserted, az taking the thermal part only, the phase table
       against the sequencer's levels, a case that settles from a wrong value
       after VALID rises, loop gains read by frequency, static points that
       keep their sign (design notes 13.4 and 16)
     - tests/test_noisebench.py, tests/test_samples.py,
       tests/test_modelbench.py; each change, applied to a scratch copy of
       the code, failed a test

7. Review of the ping-pong hold and the watch
=============================================

The hold and overload change was reviewed from the specification and the
plan with the change as built, without the project's code. The figures of
the failing cases were calculated by the review from the plan and were not
simulated. The last column gives the run or test that settles each case on
the channel (extraction of the drawn core, every other cell as its
schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The buffer has one tick from the hand-over at 31.5 to VALID's rise at
       0.5 to settle a full-scale reversal; the review estimated 40 mV a side
       left. The transfer bench at tt on the ping-pong hold showed OUT 5.1 mV
       (differential) from its settled value where VALID rose after a
       reversal, and a scratch copy of the square bench at fs_hot showed
       1.5 mV at tick 1.0 and 0.003 mV at 1.5.
     - wrong sample flagged valid
     - VALID and OVER rise at 2.5 (design note 17.1)
     - square bench at every corner (row square_settle, OUT where VALID
       rises against tick 29.5 after each reversal; 2.04 mV at fs_hot with
       VALID at 1.0, 19.6 mV at ss_cold with VALID at 1.5);
       tb/seq_tb.sv and tb/logic_tb.sv check VALID and OVER from 2.5
   * - 38
     - The released pair's top plate floats while its bottom plate follows
       OUT through the reversal, so it is driven past a rail at fs_hot and
       leaks into the new holder.
     - risk; wrong sample flagged valid at the upper estimate
     - the released top plate is held on VCM from the new holder's hde to
       its own tre (design note 14.1)
     - transfer and square benches at fs_hot (rows inl_low, inl_high,
       square); transfer prints top_excursion_mv
   * - 39
     - The OTA and buffer gains are required at VCM +/- 0.42 V a side only,
       while fs_hot asks +/- 0.473 V.
     - risk (nonlinearity at fs_hot)
     - none in the blocks' rows; the whole path is judged at fs_hot
     - transfer bench at fs_hot (rows inl_low, inl_high, sens_low,
       sens_high); shbuf_loop and sh_check at fs_hot give the buffer's loop
       gain at VCM +/- 0.5 V (design note 14)
   * - 40
     - Inputs between full scale and the overload threshold are converted
       with VALID high and may be compressed.
     - risk beyond full scale
     - the unflagged band is measured and stated per corner
     - README section 1 and design note 15 (band table)
   * - 41
     - After a decision at 18.5, az could close while re is still closed,
       tying vo to VCM against the VCM buffer.
     - none as built
     - recover closes az at 20.0 after a strobe decision, half a tick after
       re opens at 19.5
     - tb/seq_tb.sv (non-overlap of az and re in every period, overloaded
       or not)
   * - 42
     - A shock that starts at the last watched half tick leaves its period's
       sample right, and at 1.8 V a real sensor that moves while PM is at
       VEXC moves no charge, so a capacitance step cannot exercise the watch
       at tt.
     - test gap
     - the bench sensor moves VEXC dC/2 a side whenever dC moves, about ten
       times a real sensor's charge at 1.62 V, so the shock bench is a harder
       case than the sensor and exercises the watch at every corner
     - shock bench at every corner (benches/shock.sp says so)
   * - 43
     - Reset asserted in mid-period changes the hold switches and the flags
       at once, without non-overlap.
     - cosmetic
     - none: VALID and OVER are cleared asynchronously with every switch,
       so no half-tracked sample is flagged
     - tb/seq_tb.sv (reset in the level shift and a reset pulse shorter
       than half a tick)
   * - 44
     - The split CMFB capacitor starts at a fixed fraction of VDD, which
       differs from the working point at the two supply ends.
     - risk (start-up)
     - none needed: the first sample phase ends within 11 mV of VCM at every
       corner after a 6 us reset
     - startup bench at every corner (row startup_sense_cm)
   * - 45
     - The buffers' offset now reaches the output, estimated at about
       3.4 mV sigma differential with the current sources.
     - row missed (offset)
     - not yet found: 28.2 mV at tt in the run of .ci/run on commit
       f9e9d46, against 18.2 mV before the hold's hand-over repair (design
       note 17.3)
     - offset bench at tt, 30 mismatch samples (row offset, on the pending
       list)
   * - 46
     - The tracking C_H loads vo in the estimate, which lengthens its time
       constant at 6 pF.
     - none as built
     - none
     - parasitic bench (row parasitic)
   * - 47
     - The plan's timing and port tables and its +/-0.4 V swing describe the
       single-pair hold.
     - cosmetic
     - the datasheet's phase table and port table give the ping-pong hold
     - doc/datasheet.rst section 5
   * - 48
     - Decisions at every half tick with either pair holding, back-to-back
       overloads and an overload in the first period after reset keep OVER
       and VALID consistent only if every hold switch and the pair pointer
       come from one registered state.
     - none as built
     - none: holder and every hold switch are registers of seq.sv
     - tb/seq_tb.sv (overloads with A and with B holding, a decision at every
       watched half tick, a reset with the lines high)
   * - 49
     - The model must carry the hold's timing, the memory of the previous
       sample, the watch on vo and vout and the flags per slot to agree with
       the transistors for any input sequence; it reads dC as one value a
       conversion, while a real sensor weights dC at 4.0 and at 30.5.
     - risk (model)
     - the model carries the ping-pong hold, hold_memory, the watch and the
       early sample phase; the weighting of a moving dC is not modelled
     - tb/logic_tb.sv (row logic_bench); model bench (row model_agree,
       static); a sample-by-sample comparison on a moving input is not run
   * - 50
     - A stale latch read at 30.5 after a long reset skipped the first
       hand-over, so the railed holder flagged every conversion at fs_hot
       and ff_hot.
     - row missed
     - seq reads the lines only in the watch
     - reset bench (reset_flags, reset_sens)
