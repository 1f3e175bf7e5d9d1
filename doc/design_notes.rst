.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met while building the channel
.. ----------------------------------------------------------------------------

============================
romer-sense design notes
============================

Each note gives a failure met while the channel was built, its cause and its
fix. Every figure comes from a ``signoff sim`` run at the corner named, on
the schematic, except where a note names a whole signoff run or the drawn
core. The first whole signoff run is the ``make test`` of commit c180573 in
the work tree, and the CI run of commit a61406c came after it. The figures
of section 9, and those of section 10 for the core, are on the extraction of
the drawn core with every other cell as its schematic. Section 1 uses the
channel, transfer, parasitic and stability benches. Sections 2 to 5 use each
block's own bench (bias start-up and operating point, benches/ota_fd_op.sp
and ota_fd_loop.sp with the bias stand-in, benches/ctcore_switch.sp and a
functional run around a stand-in amplifier, benches/sh_check.sp and
shbuf_loop.sp), section 6 the sequencer decks and testbenches, section 8 the
comparator and overload benches, and section 9 the layout checks.

1. Channel
==========

1.1 VCM followed the output common mode
---------------------------------------

The first whole-channel run at tt gave a -4.8% slope error. VCM swung from
0.70 to 1.12 V during the estimate, because C_CLS (4 pF a side) sits between
vout and VCM while ree is closed, and VCM came from a 90 kOhm divider with
10 pF. The output common mode moved VCM, which is the CMFB reference, so the
common-mode loop chased its own reference. A unity-gain buffer (20 uA, about
3 kOhm out) now drives VCM from the divider, with the 10 pF kept on its
output. The slope error at tt fell to -0.16%.

1.2 The estimate-phase common-mode loop lost its margin
-------------------------------------------------------

With the real core and the buffered VCM, the common-mode loop of the
estimate had 37 degrees at ss_cold, against 56 degrees with ideal loads. The
C_CLS current still moved VCM by about 13% of the output common mode near
the 0.9 MHz crossover. The OTA's CMFB now takes VCM through a 200 kOhm,
5 pF filter, and the margin is 59 degrees at ss_cold.

1.3 Sense nodes trapped low after power-up at ss_cold
------------------------------------------------------

At ss_cold the first whole signoff run gave 1.08% FS of nonlinearity in the low range
and a -5.1% shift from 2 to 6 pF. During reset the CMFB integrator wound up,
the OTA outputs rose to 1.48 V and then fell to 0.57 V, and the sense nodes,
tied to the outputs through azi, followed. With its inputs at 0.57 V the
lvt pair left the tail 40 mV, the fast CMFB path (a slice of the tail) lost
its hold, and each 1 us sample phase lifted the sense nodes by only about
30 mV. The first periods after release ran with the wrong input common mode.
re is now high in reset as well as az, so the OTA outputs and the sense nodes
sit at VCM through re and az until the release, and re opens on the first
rising edge after it. The ss_cold shift is now -0.23% and the slope error
-0.29%. The OTA still cannot lift its inputs quickly from below about 0.65 V
at ss_cold, so nothing else may pull the sense-node common mode that low.

1.4 Loop holders in the small-signal benches
--------------------------------------------

The stability and noise benches first held floating nodes with 1e12 Ohm
resistors. At 105 C junction leakage through them railed the OTA, and a DC
path across Cf in the sample phase fought the CMFB integrator, so the loop
gains read below one. The benches now close each loop at DC with 1e12 H
inductors across Cf, C_CLS and C_H, only in the phases where the node
floats.

2. Bias
=======

2.1 Model bin failure at ss
---------------------------

The start-up pull-up was first one pfet_01v8 of W = 0.42 um and L = 20 um.
Its model bin stops ngspice at ss with a negative PCLM. It is now two devices
of L = 4 um in series.

3. OTA
======

3.1 Gain
--------

A plain folded cascode gave 73.6 dB at ss_hot and 45 dB at the swing ends,
limited by the fold-node conductance and by the P cascode leaving saturation.
The P cascodes are now gain-boosted, each by a small amplifier that holds its
fold node at VDD - 0.25 V.

3.2 Common-mode sensing range
-----------------------------

A differential-difference CMFB cannot sense VCM +/- 0.42 V at 1.62 V and
-40 C with either pair type. This was calculated from the kit's device data
and was not simulated. The sensing is resistive (6 MOhm a side of
res_high_po), which the boosted gain allows.

3.3 Common-mode error and sign
------------------------------

A single diode-loaded CMFB left -40 to -85 mV of output common-mode error,
because its branch current is a small difference of large currents. A slow
integrating path was added. It was first wired with the wrong sign and railed
the outputs. Its inputs were swapped.

3.4 Common-mode and differential margins
----------------------------------------

The 6 MOhm sensing resistors with 0.24 pF made a pole that left 13 degrees.
Each resistor is split in six with bypass capacitors. The boosters (about
50 MHz) sat near the 90 MHz differential crossover of the sample phase and
left 44 degrees. They are slowed to about 8 MHz with 2.3 pF on their outputs.
The fast CMFB path first acted on 0.7 pF of long-L sink gates, which left
43 degrees at ss_cold. It now acts on a slice of the tail.

3.5 Flicker and branch current
------------------------------

Small booster devices and L = 1 um sources and sinks put the flicker corner
between 0.1 and 1 MHz. The booster devices were enlarged and the folding
sources and sinks moved to long L. The booster current was raised four times
when their thermal noise was 57% of the mid-band noise at ff_hot. The branch
current fell to 5 uA at ss_hot because the kit's nfet_01v8 with nf = 1 has
about 5 mV more threshold than with nf of 2 or more. The mirror reference is
now two NB units with nf = 2, like the tail. W/nf = 2 um at L = 1 um hits a
model bin that stops ngspice, so it is avoided.

4. Charge-transfer core
=======================

4.1 The auto-zero switch leaked into the sense node
---------------------------------------------------

A plain azi transmission gate gave a +4.2% gain error at ff_hot in the high
range. Between re falling and ls rising the OTA is open loop, re's injection
drives OP and ON towards the rails, and the off lvt pfet of azi then leaks
about 0.2 uA into the sense node. azi is now a T switch whose middle node is
held at VCM while azi is low.

4.2 The T switch shifted the sense-node common mode
---------------------------------------------------

The inner gate of the T switch moved the sense-node common mode by 3.5 mV at
ss_cold, which raised the gain by 0.38%. Half-size dummies on each sense
node, driven by the opposite phase, bring the shift to 0.8 mV. The dummies
were later removed for the offset (note 4.4). With the smaller lone nfet the
low-range slope error at ss_cold is -0.10% (transfer bench, schematic).

4.3 Complement skew
-------------------

True and complement drives of the transmission gates were up to 76 ps apart.
The delay gate and the true output stage were resized, and the worst skew is
65 ps at ss_hot.

4.4 Offset set by the auto-zero switch
--------------------------------------

The CI run of commit a61406c gave an offset of 28.4 mV (mean plus 3 sigma of
30 mismatch samples at tt, sigma 9.3 mV). The inner leg of the azi T switch
was a transmission gate with half-size dummies of both types on each sense
node. Every dummy adds a threshold of its own, and the lvt pfet's mismatch
coefficient is twice the nfet's, so the dummies added mismatch instead of
cancelling it. The inner leg is now a lone lvt nfet with no dummy, because
the sense nodes only sit at VCM plus a few mV. At 14/0.15 the offset bench
(``signoff sim ... offset --samples 30`` at tt) gave 17.96 mV with sigma
5.97 mV. Scratch runs of the bench's sample decks, with the kit's mismatch
factor set to zero in all but one group of devices (nine seeds), gave a
sigma of 4.1 mV from the two inner nfets, 2.5 mV from the C_R pair, 0.2 mV
from the outer gates and under 0.03 mV from every other device of ctcore,
and about 1 mV from ota_fd. The injected charge mismatch scales with the root
of the gate area, so the inner nfet is now 4/0.15. The offset bench gives
13.32 mV (sigma 4.39 mV) on the schematic, and the sample-phase loop keeps
51 degrees at ss_cold with 2 pF (stability bench). The inner nfet is 4.35
kOhm at VCM at ss, -40 C, 1.62 V (benches/ctcore_switch.sp). It conducts only
near VCM, which is where the sense nodes sit. With the drawn core, the CI run
of commit 5066875 gives 13.08 mV.

5. Sample-and-hold
==================

5.1 Buffer gain at the swing ends
---------------------------------

With the shared NC and PC cascode gates the buffer gain fell to 35 dB at
VCM + 0.42 V at ss_hot, because the shared bias leaves its unit drains about
0.3 to 0.4 V from the rails. The buffer now has local references that track
its own headroom, L = 2 um sources and L = 4 um mirror devices. The L = 0.5 um
cascodes at unit density gave 62 dB at ss_cold, so they were made wider at a
lower density.

5.2 Tail current above the source current
-----------------------------------------

At ss_cold the tail carried 5.6 uA against 4.0 uA of source current, because
a W = 1 um reference and a single-finger W = 3 um tail did not scale
together. The tail is now three fingers of the reference width.

5.3 Holding the buffer between tre and hd
-----------------------------------------

A switch that parked the buffer output at VCM between tre and hd moved VCM
by 67 mV within a tick, because VCM is also the buffer's non-inverting input.
A 53 fF capacitor between output and top plate now keeps the buffer in a
loop in that gap, and the output stays within 0.1 V of VCM. The gap switch
first opened with hd, which pushed tr's bottom-plate charge into the output
(0.75% gain error), so it is now driven from TR and opens just before tr.

5.4 Charge through the off tre switch
-------------------------------------

With a 4 um tre switch, charge coupled through the off switch from the output
to the top plate gave a 0.09% gain error, which scaled with the width. The
switch is now 2 um wide.

6. Sequencer
============

6.1 Ports reordered
-------------------

vlnggen names its library after the first argument that ends in .v, and
read_slang reordered the wrapper's ports in the gate-level netlist. The
wrapper is linked as seq_cosim.v and read by read_verilog -sv, and the Yosys
script deletes a netlist whose .SUBCKT line is not in the expected order.

6.2 Power-gating cells
----------------------

ABC mapped into lpflow isolation cells. lpflow and probe cells are now on the
dont_use list, as in the flow's platform.

6.3 Kit flop upset in the gate-level transient
----------------------------------------------

With the default trtol a 0.3 ns step across a clock edge flipped a kit flop's
master latch, and rng and VALID moved on the wrong ticks. A tighter run was
correct. The gate-level deck sets trtol=1 with a 10 ns maximum step.

6.4 Testbench reset never ran
-----------------------------

The first reset test left rng unknown at power-up. An Icarus declaration
initialiser of 0 on RST_N fires no falling edge, so the asynchronous resets
never ran. The testbench now starts RST_N unknown and drives it low at
0.5 ns.

7. Benches
==========

7.1 Noise bench saw one cell
----------------------------

The noise command bench named one cell, and signoff then wrote only that
cell into $SIGNOFF_NETLIST, so ngspice stopped on the bias subcircuit. The
bench now names all five leaf cells. Its first .noise runs also gave no
per-device spectra, so flicker could not be split off; the analysis now asks
for a summary at every point, which makes ngspice write each device's share.

7.2 Supply ramp read as a top-plate excursion
---------------------------------------------

The transfer bench first reported a top-plate excursion of 0 mV at tt,
because the top plates sit at 0 V during the supply ramp. Excursions and
rail margins are now taken from the start of the first held conversion,
which gave -392 mV.

7.3 Stability bench operating point
-----------------------------------

Each ac analysis of the stability bench repeated a gmin-stepped operating
point, and a run took 6 minutes at tt. A 1e13 Ohm rshunt lets the operating
point converge directly, and a run takes about 4 minutes.

7.4 Start-up figure blind to a dead reference
---------------------------------------------

The start-up bench timed settling against the run's own final current and
clamped a negative figure to zero. With the start-up device tied off the
reference sat at about 2 pA, the dead current was its own final value, and
the row read met. Settling now also needs the current inside its design
range of 4 to 24 uA, and the final currents are rows of their own. Timed
from VDD at 95%, the fast ramp read -0.03 us at ss_cold and -0.17 us at
ff_hot, and the slow ramp -4 to -11 us, because the reference tracks the
ramp. The fast ramp is now timed from its start, which is always positive
and includes the 1 us ramp (1.17 us at ss_hot, startup bench, schematic).

7.5 Range figure blind to a clipped output
------------------------------------------

The range figure compared the eighth sample after a toggle with the ninth,
and after the up toggle dC was 100 fF, exactly full scale, so a clipped or
range-blind output read 0% FS. dC is now 20 fF after each toggle, and the
eighth sample is judged against VEXC dC/Cf. Once overloaded conversions were
flagged by OVER in place of VALID, the range figure found only one range
change, so the held samples now include those flagged by OVER, and the rail
margin is taken from the start of the first of them.

8. Overload comparator
======================

8.1 Dynamic latch kicked its threshold
--------------------------------------

A StrongARM latch on each OTA output kicked the 1 pF threshold node by about
60 mV at ff_hot, which moved the trip point by up to -97 mV, and its decision
near the threshold changed with the simulator's time step (26 to 36 mV below
VTH at ss_cold with a 1 ns step, and the channel benches run with 10 ns). A
resistive preamplifier removed the kick but left trip errors of -31 to
+17 mV. Each comparison is now a continuous two-stage comparator, followed by
a latch that is transparent while ST is high. It costs about 5 uA with the
ladder at tt.

8.2 Comparator pair in triode
-----------------------------

The trip point was 170 mV low at ss_cold, then 14 mV low. The pfet_01v8
mirror dropped 1.26 V, which left the input pair 4 mV, then 27 mV, of drain
to source voltage. The mirror is now lvt, W16/L2, and the pair keeps 0.45 V.

8.3 Comparator load on the OTA outputs
--------------------------------------

With W4/L2 input devices, about 50 fF on each OTA output cost the sample
phase 2.1 degrees. The inputs are W2/L2, and the stability bench now carries
the comparator on OP and ON.

8.4 Clipped sample dumped onto vout
-----------------------------------

The overload bench first missed its rail row at ss_cold by 5.2 mV. In the
second of two overloaded periods the held sample was the clipped estimate,
and the buffer could not reach it, so its input left VCM. hd opened at 20.0
with the C_H bottom plate floating, tre closed at 20.5 and pulled the buffer
input back to VCM, which pushed the bottom plate to -0.41 V, and tr closed at
21.0 and dumped it onto vout, which the saturated OTA held at 55 mV. An
overloaded period no longer tracks: hd stays closed through it and tre and
tr stay open, so OUT keeps the last normal sample while OVER is high.

8.5 Threshold below full scale at cap low
-----------------------------------------

With VTH at 10/13 of VDD (0.27 VDD above VCM) the ovd bench at the crossing
of ss, -40 C, 1.62 V with R and C low gave a full-scale margin of -37 mV, so
a full-scale input would have been flagged as an overload. The threshold
scales with VDD, and the full-scale estimate does not: with cap low it is
0.473 V a side at any supply. The ladder now has 11 units with VTH at 9/11
of VDD, 0.52 V above VCM at 1.62 V. The margin there is 42 mV, and 157 to
174 mV at the signoff corners (ovd bench, schematic). The overload bench's
input just beyond full scale moved from 35 to 50 fF, above the threshold at
every corner with the comparator's offset.

9. Layout of the charge-transfer core
=====================================

Each note below comes from drawing layout/ctcore.tcl and checking it with
``make layout`` (DRC in both decks and LVS through signoff) and the core
bench on the extraction.

9.1 Generated devices missing from the GDS
------------------------------------------

A device cell made by the kit's generator and saved apart was left out of
the top cell's GDS. The script now gives each generated cell its file path
and writes every cell.

9.2 Guard-ring and contact rules
--------------------------------

The generator's guard rings drew mcon errors at their corners when both the
outer side and the channel side carried metal1, so only the channel side
does. Magic refused a via4 on a capm contact across the cell hierarchy, so a
metal4 stub carries the via4 beside the plate.

9.3 Core bench common mode
--------------------------

The first core bench read -7.5% in the low range, -5% of it on the schematic
too, because with no reset state the input common mode sat at 0.45 V. The
bench holds the sequencer's reset state until its first period.

9.4 Unequal sense-node couplings
--------------------------------

The C_R taps first coupled 0.28 fF more to one sense node than the other,
about 9 mV of offset. The drive's route now runs clear of the S2 strips, C_R
sits 8 um above the S2 bar, and both top taps are drawn alike. The azi gate
connectors crossed the S2 track and are now in the middle. The C_CLS exits
ran under the S2 via stack and the S2 riser crossed the VOUTP track, so the
sense nodes take the lowest track and the exits drop between columns.

9.5 Area
--------

The first complete core took 18,800 um2. The C_CLS arrays moved under the
switch rows, and the core takes 13,400 um2.

9.6 Sense-node coupling in the Cf bank
--------------------------------------

The first drawn core lowered the sensitivity by about 2% in both ranges
(core bench, extracted: -2.34% low range at ff_hot, and -1.91% in the whole
channel's transfer at tt). Its extraction put 0.54 to 0.59 fF between each
sense node and the bottom plate of each of its Cf units, in parallel with
the 28.1 fF unit, and 0.056 fF to units of the other side. Extractions of
lone units and small banks showed where it came from. Magic counts metal4
over the bottom plate's metal3 as coupling even where the capm lies between,
so the generator's default top contact alone gave 1.44 fF on a lone unit
and a minimum contact in the middle 0.086 fF. The metal4 stub from that
contact out to the plate's edge added 0.24 fF, the via4 beside the plate
about 0.1 fF, and the generator's via3 column, which brings the bottom plate
up to metal4, coupled to the stubs of its own unit and of the next one. The
Cf units are now painted by the script: one minimum top contact at the
middle of the capm's top edge, a short stub across the minimum margin to a
via4 on the dummy above, the sense nodes on metal5, and bottom-plate taps in
the lower margin leaving on metal2. Each unit now couples 0.13 fF, the same
on both sides within 0.002 fF, with no cross terms. The core bench gives
-0.99% (ss_cold) to -0.51% (ss_hot) in the low range, and the range figure
at ss_cold is 0.147% FS, down from 0.96% FS.

10. Crossings
=============

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, by ``make crossings``
(benches/crossings.toml): ss, -40 C, 1.62 V with R and C typical (ss_cold_low)
and with R and C low (ss_cold_rc_low), and ff, 105 C with R and C typical at
1.62 V (ff_hot_low) and with R and C high at 1.98 V (ff_hot_rc_high). The
core is the extraction of the drawn layout and every other cell is its
schematic. The bias, OTA and sample-and-hold runs were made before the
overload comparator and the bank's redrawing, which change none of those
cells. The whole channel's staircase was also run at ss_cold_rc_low, where
the full-scale estimate comes nearest the overload threshold. The figures are
given below, in the crossings' order ss_cold_low, ff_hot_low,
ss_cold_rc_low and ff_hot_rc_high.

.. list-table::
   :header-rows: 1
   :widths: 14 30 46

   * - Block
     - Bench and figure
     - Result
   * - bias
     - startup: settle_us, iref_ua
     - 0.93, 1.03, 0.93 and 0.92 us; 9.9, 12.5, 12.2 and 11.1 uA
   * - ota_fd
     - ota: gain_vcm_db, gain_end_db, tail_vds
     - 80.0, 79.1, 80.3 and 80.5 dB; 78.6, 68.8, 78.1 and 79.7 dB; 0.22,
       0.34, 0.21 and 0.51 V
   * - ctcore, ctdrv
     - ctcore_switch: azi at VCM, az at VCM, worst skew
     - 5.1, 1.2, 5.1 and 0.65 kOhm; 1.6, 0.45, 1.6 and 0.26 kOhm; 272, 164,
       272 and 133 ps, all on the rng driver, whose switches move only while
       az resets Cf (the others stay within 22 ps)
   * - ctcore
     - core: sens_err_pct
     - -0.61, -0.62, -0.70 and -0.51%
   * - shbuf, shsw
     - sh_check: gain_min_db, hold_err_mv, settle_ns
     - 67.8, 60.6, 67.8 and 75.1 dB; 0.13, 0.09, 0.11 and 0.08 mV; 360,
       238, 304 and 255 ns
   * - shbuf
     - shbuf_loop: worst phase margin
     - 77.8, 77.7, 76.9 and 78.7 degrees
   * - ovd
     - ovd: fs_margin_mv, trip_error_mv, latch_errors
     - 115, 116, 42 and 289 mV; within 0.17 mV; 0
   * - channel
     - transfer at ss_cold_rc_low
     - sens_err_low -0.65%, inl_low 0.20% FS, sens_err_high -0.60%,
       inl_high 0.08% FS

Every block works at every crossing. The one miss found there, the overload
threshold below the full-scale estimate at ss_cold_rc_low (-37 mV with VTH
at 0.27 VDD above VCM), was mended by the threshold at 9/11 of VDD (design
review, case 26), and the case is kept as row ovd_fs_margin_low_supply: the
ovd bench at ff_hot with VDD at 1.62 V, where cap low meets the lowest
supply (42.4 mV, schematic, ``signoff sim ... ovd --corner ff_hot --at
vdd=1.62``). The inner auto-zero nfet reads as a negative resistance at VCM +
0.42 V at ss -40 C, because it is off there; it only ever passes VCM plus a
few mV.

11. Channel model
=================

The figures of this section come from model bench runs (``signoff sim
signoff/romer.toml model --corner C``) while the bench was built, and from the
CI run of commit 5fb5835. The core is extracted in the static run and in the
block runs, and every other cell is its schematic.

11.1 Hold gain run stalled at ss_hot
------------------------------------

The first model bench took the hold gain from benches/sh_check.sp, whose
spare buffer closes its loop through a 1e12 H inductor for the AC gain. In
the model bench at ss_hot on commit 1a24d8a that transient ran for more than
five minutes of CPU, against about 7 s in the bench's first run at tt, before
its first commit. An ngspice run of the same ss_hot deck in a scratch
folder, with the spare buffer deleted, took 5 s. The hold gain now
has its own deck, benches/model/hold.sp, which shares the stimulus with
sh_check through benches/sh_hold.spice and leaves the spare buffer out.

11.2 One point from "ac lin 2"
------------------------------

ngspice gave a single frequency for ``ac lin 2 100 200``, and the table
reader needs two rows, so the first loop-gain run could not be read. The
loop bench runs ``ac lin 3 100 300`` and reads the 100 Hz row.

11.3 What the model leaves out
------------------------------

In the CI run the model runs high of the transistors by 0.42 to 0.52% at
every corner (tt +0.47, ss_cold +0.45, ss_hot +0.42 and ff_hot +0.52%). The
model's own gain terms take 0.05 to 0.09% from VEXC/Cf, while the whole
channel sits 0.46 to 0.60% below it. The model's equations leave out the
input common-mode shift, the charge injection of the vout switches and the
coupling of the drawn bank (design note 9.6), and the difference is taken to
come from these. How it splits between them was not measured.

11.4 Slips in the bench's own code
----------------------------------

Three slips of the model bench's code stopped its first runs, and each now
stops with a message where it would have failed. The deck inliner followed
only includes written with $ROOT, so spice/romer.spice's relative include of
ca.spice was not found. The sample rate was taken as 1/(32 x 312.5 ns), which
rounds to just under 100 kHz, so the 50 kHz band was refused as above half
the rate. It is now the noise bench's 100 kHz. The datasheet's spectrum plot
was named by an absolute path that the figure directive could not make
relative, and a test now builds that section.

12. Long sweeps
===============

The figures of this section come from the runs of ``make long`` named in
doc/long/records.csv and from the 101-point transfer_low run on commit
ac19a89, whose record the later run replaced, all on the extracted core at
tt. The transfer bench figures come from the CI run of commit 49a2a56 and
are the same in the CI run of 5fb5835.

12.1 dC moved inside the first conversion
-----------------------------------------

The first 101-point staircase was recorded as failed, because the sample
reader found dC moving during a conversion. The step times are brace
expressions inside a B source, and ngspice inserts such an expression without
parentheses, so ``time - {a+b}`` became ``time - a + b``. The long decks now
wrap every expression in parentheses.

12.2 First conversion after reset and after a range change
----------------------------------------------------------

The first sample after reset lies 0.9 mV (0.12% FS) off the line of the other
100 points at tt, although VALID already waits one period. In the CI transfer
bench the largest residual at every corner is the first point of a range,
0.089 to 0.134% FS in the low range (the first after reset) and 0.037 to
0.063% FS in the high range (the first after the range change), while every
other point stays within 0.009% FS. The long staircases therefore hold one
settling conversion that is left out of their 101 points (0.0106% FS low and
0.0094% FS high). The CI transfer bench keeps its 11 points, so its rows
inl_low and inl_high include that first sample and read high. Its cause has
not been traced.

13. Hold and overload change
============================

The figures of this section come from ``signoff sim`` runs of scratch decks
and of the benches named, on the extraction of the drawn core with every
other cell as its schematic, at the corner named.

13.1 Hold charge through C_CLS
------------------------------

With one hold capacitor a side, C_H (0.5 pF) was recharged from the previous
sample through C_CLS (4 pF) when tr closed in the level shift, so vo ended
the level shift at 22 to 34% of its estimate swing after a full-scale
reversal, and the level shift cut the gain error only 3 to 4 times instead
of to about its square. The output is now held by ping-pong pairs. The
tracking pair joins vout at tick 1.0 while az holds vout on VCM, so the OTA
charges it through re in the estimate and the level shift supplies only its
small correction. In a scratch deck at tt that alternates +25 and -25 fF and
then repeats each value three times, vout at the end of the level shift read
+0.7974 and -0.7950 V whatever came before, and vo ended within 7.4 mV
(differential) of VCM in both sequences.

13.2 The released pair moved the buffer input
---------------------------------------------

In the first ping-pong hold both switches of the old holder opened together
at 31.0. The bottom-plate gate stopped conducting first when OUT was high,
and its injection reached the floating buffer input through C_H and the
still-closed top-plate gate. The buffer input then carried charge that
depended on the old sample into the new holder, and the held output kept
8.9 mV of the previous sample after a full-scale reversal. The top-plate
gate now has its own phase, hde, which opens a tick before hd leaves OUT.
That cut the memory to 1.0 mV in the same deck.

13.3 Sense-node capacitance with the OTA open loop
--------------------------------------------------

With the noise phases set to the sequencer's states, the capacitance that
refers the sampled sense-node noise to charge was first measured in the state
just after azi opens, with vo free. It read 3.00 pF at tt against 2.78 pF,
because the OTA's open-loop gain multiplied the capacitance of the off azi
switch to the opposite output. In the estimate the loop holds vo, so the
measurement keeps ls closed with ree, which holds vo on VCM. It reads
2.78 pF and the estimate 1.068 aF/rtHz at tt (noise bench).

13.4 Tolerance of pytest.approx
-------------------------------

Eight changes to the noise estimate's code passed every test, among them a
doubled unit capacitance and the sum of the parts replaced by their largest.
pytest.approx adds an absolute tolerance of 1e-12 to its relative one, so
every comparison of a capacitance in femtofarads or a density in aF/rtHz
passed whatever the value. The tests of the estimate now set abs=0, and each
of the eight changes, applied to a scratch copy of the code, fails a test.

14. Hold over the whole range
=============================

The channel figures of this section come from ``signoff sim`` runs on the
extraction of the drawn core with every other cell as its schematic. The
figures of the hold alone come from benches/sh_check.sp, shbuf_loop.sp and
scratch decks with the sh_hold stimulus, on the schematic. The corner is
named with each figure.

14.1 Released top plate driven to the rails
-------------------------------------------

The transfer bench at fs_hot on commit 6b5cfd7 gave inl_low 5.02% FS,
inl_high 6.79% FS, sens_low -4.42% and sens_high -6.85%. The first held
sample (-25 fF) was within 6.3 mV of its ideal value, but every large
reversal lost swing (+20 fF after -25 fF read 84 mV low). A scratch deck of
the hold alone at fs_hot, stepping VOUT by +/-0.47 V a side, lost 134 mV
after the reversal. The released pair's top plate floated from tick 31.0 to
0.5 while its bottom plate followed OUT through the whole step, so it was
driven to a rail, and the off hde switch between it and the buffer input
conducted into the new holder. The released pair's top plate is now held on
VCM from the new holder's hde until its own tre, by a local gate in shsw
(tre or hd with the other pair's hde). The error fell to 43 mV.

14.2 Buffer input at the rails in the hand-over
-----------------------------------------------

The rest came from the buffer input itself. When the new holder's bottom
plate meets OUT, the buffer input jumps by nearly the whole output step, and
at fs_hot it came within 18 mV of VSS on one side and 23 mV of VDD on the
other. One C_H from each buffer input to VSS halved the jump, and the same
deck then held both samples within 0.3 mV. The square bench at tt then read
+0.066%, outside its 0.05% limit. The buffer input carries the output over
the buffer's gain, so the charge on that capacitor followed the previous
sample (0.5 mV a side after a full-scale reversal). The capacitor was moved
to each pair's top plate, where it is charged on VCM with C_H. The square
bench then read +0.0016% at tt and -0.046% at fs_hot, and the hold deck
0.93 to 0.97 mV low at both signs of +/-0.47 V a side, a gain of 0.999 set
by the buffer's finite gain at half feedback. The buffer inputs now stay at
least 0.41 V from either rail at fs_hot (transfer.top_excursion_mv -408).

14.3 Holder railed after power-up
---------------------------------

With the top-plate capacitors returned to VSS (commit 628d7cb), the transfer
bench at ff_hot flagged its first two conversions OVER. In reset pair B holds,
and while VCM rose at power-up the buffer had to lift its input through the
divider of C_H and the top-plate capacitor, so OUT went to VDD on both sides.
The tracking pair's off hd switches then pulled both vout nodes up together in
the first level shift, which has no common-mode control on vout, and the vout
comparator tripped. The capacitors now go to VCM, so the holder needs no
charge from OUT while VCM rises. A scratch copy of the transfer bench that
stops after two conversions showed the same level shift settled with the
shsw of commit 6b5cfd7 at ff_hot.

14.4 Figures over the corners
-----------------------------

The table lists the runs of the hold's rows. The transfer runs at tt,
ss_cold and ss_hot, the range runs at tt, ss_cold and fs_hot, the stability
runs at tt and fs_hot and the square run at ss_cold were made on commit
628d7cb, whose hold differs from the final one only in the far plate of the
top-plate capacitors. The remaining runs are on commit 9e1f8b5.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Corner
     - Transfer: sens_low, inl_low, sens_high, inl_high, top_excursion_mv
     - Range err8, square, square_vo, stab_sh
   * - tt
     - -0.504%, 0.015% FS, -0.491%, 0.004% FS, -352
     - 0.257% FS, +0.0020%, 7.3 mV, 84.7 degrees
   * - ss_cold
     - -0.684%, 0.456% FS, -0.470%, 0.002% FS, -379
     - 0.171% FS, -0.011%, 25.2 mV, not run
   * - ss_hot
     - -0.461%, 0.041% FS, -0.438%, 0.002% FS, -338
     - not run, -0.0036%, 6.4 mV, not run
   * - ff_hot
     - -0.567%, 0.010% FS, -0.553%, 0.007% FS, -539
     - 0.408% FS, +0.015%, 9.7 mV, 83.7 degrees
   * - fs_hot
     - -0.668%, 0.080% FS, -0.620%, 0.048% FS, -407
     - 0.448% FS, -0.044%, 54.6 mV, 84.0 degrees

The largest nonlinearity, inl_low at ss_cold, is the first conversion after
reset, which reads 10 mV (differential) short of the line through the others.
This is the first-point residual of section 12, whose cause is still open.
At fs_hot err8 is mostly the static slope error of -0.67%. square_vo follows
the OTA's gain at the ends of the swing and reads 54.6 mV at fs_hot against
7.3 mV at tt, the same after a reversal as after a repeat. With the tracking
pairs' top plates moved to the buffer inputs in a scratch copy of shsw, the
square bench at tt held about 5.6 mV for either sign and read square_pct
-1.8e5% and square_vo 12.6 mV.

14.5 Droop and memory of the held sample
----------------------------------------

A scratch deck with the sequencer held +20 fF, then three periods of +100 fF,
then -20 fF three times and three periods of -100 fF, in the low range at
fs_hot (commit 628d7cb). Pair A held the first sample through the overloaded
periods and moved from +0.753389 to +0.753384 V, and pair B held the second
and moved from -0.751179 to -0.751174 V. The droop is under 2 uV per period
with either pair, read at tick 29.5.

The square bench gives the memory as the held sample after a full-scale
reversal against the same value repeated. It is 0.01 to 0.02 mV at tt and
0.38 to 0.45 mV towards the previous sample at fs_hot (0.05% FS). The hold
alone (commit 5f36d57), stepped by +/-0.47 V a side at fs_hot, held the
first step and the reversal 0.97 and 0.93 mV short, the same within 0.04 mV,
which points to vout rather than the hold for the memory at fs_hot. vout was
not probed there.

15. Overload and reset over the whole range
===========================================

The figures of this section come from ``signoff sim`` runs of the overload,
shock and startup benches and of scratch copies of their decks, on the
extraction of the drawn core with every other cell as its schematic, at the
corner or crossing named. The overload bench holds +100, -25, -100, +25, +50
and -25 fF in the low range, and each conversion is read in its own slot of
the ping-pong hold.

15.1 First sample after an overload at sf
-----------------------------------------

At sf the p-side gain-boost amplifier of ota_fd saturated in an overload, and
its output climbed back too slowly for the next sample phase. The sequencer
now enters the sample phase half a tick after the decision, so the booster
has the rest of the overloaded period to recover. With no change in ota_fd
the first sample after each overload read within 0.6% of VEXC dC/Cf at both
crossings that had failed. The overload bench gave the following figures
at commits 353db70 and f95eba8, which hold the same bench and circuit.

.. table:: First sample after an overload, worst of three recoveries

   ===================== ============= ============== =========
   Corner                Recovery (%)  Rail margin    Flags
   ===================== ============= ============== =========
   tt                    -0.58         56.3 mV        0 errors
   ss_cold               -0.60         28.5 mV        0 errors
   ss_hot                -0.55         103.6 mV       0 errors
   ff_hot                -4.28         95.8 mV        0 errors
   fs_hot                -15.8         98.2 mV        0 errors
   sf_hot_high_rc_high   -0.56         117.3 mV       0 errors
   sf_cold_low_rc_high   -0.60         25.3 mV        0 errors
   ===================== ============= ============== =========

With the split CMFB capacitor of 15.4 (commit 16dd22d for fs_hot, 4118289
elsewhere) every recovery repeated within 0.11 points and every margin
within 0.1 mV.

15.2 Full-scale reversal of the hold at cap low
-----------------------------------------------

At ff_hot and fs_hot the overload_recovery row is missed, and the error is
not the amplifier's. At fs_hot, vout ended the level shift of the +25 fF
conversion after the -100 fF overloads at 0.941 V, the same as for the
repeated +25 fF after it, but the held output read 0.799 V against 0.941 V.
Both misses follow a full-scale reversal of the held output (-25 fF held
through the overload, +25 fF next, and the reverse after +50 fF). When the
new holder took the output at tick 31.5, its top plates were kicked to
0.017 V and 1.578 V on a 1.62 V supply, and the held charge was lost there.
The repeated value after each reversal read within 0.6%. The shock bench at
fs_hot shows the same, -3.6% on -22 fF after +15 fF held. This belongs to the
sample-and-hold, and the overload bench keeps its alternating order.

15.3 Shock after the strobe
---------------------------

The shock bench holds 20 fF at the strobe and then ramps to +/-100 fF at
27 fF/us, or rings at 13.6 kHz to +/-53 fF at tick 31.0. At fs_hot, with the
watch of the level shift deciding from tick 21.5, the ramp took vout 21.5 mV
past a rail before the decision (commit f95eba8). The OTA runs open loop from
re opening at 19.0 to ls closing at 20.0, so a shock in that gap moves the
sense nodes freely, and vout jumps by the accumulated error when ls closes.
Starting the watch at 20.0 with a decision at 20.5 (commit 3a0d597) gave a
43.8 mV margin in the same run, with the ramp flagged at 36.9 fF. It also
flagged every full-scale conversion of the overload bench at fs_hot (five
flag errors), because vout and vo still move where ls closes and the
full-scale estimate sits only 42 mV under the threshold at 1.62 V. The
change was withdrawn, and the shock_rails row stays missed at fs_hot with
-21.5 mV. A decision in the open-loop gap needs a threshold that allows for
the level-shift step, or a gap that a shock cannot use, which is left open.

The shock bench gave the following figures. The runs at tt, ss_cold, ss_hot
and ff_hot were made at commit 4118289, with the watch deciding from 20.5,
but none of them decided at 20.5, so they hold for the watch from 21.5
(the tt run at f95eba8 gave the same figures). The fs_hot row is the run at
f95eba8. The lead is counted from the latest decision on a shock to tick
31.0, and the flagged dC is the largest at a decision.

.. table:: Shock after the strobe, every period flagged

   ========= ============ =========== ============ ============ ===========
   Corner    Flag errors  vout margin vo margin    Lead (ticks) Flagged dC
   ========= ============ =========== ============ ============ ===========
   tt        0            165.2 mV    254.0 mV     4.5          45.3 fF
   ss_cold   0            79.2 mV     163.8 mV     3.5          53.8 fF
   ss_hot    0            94.1 mV     283.9 mV     3.5          53.8 fF
   ff_hot    0            125.8 mV    335.5 mV     5.5          45.3 fF
   fs_hot    0            -21.5 mV    277.8 mV     7.5          45.3 fF
   ========= ============ =========== ============ ============ ===========

In every shocked slot OVER was high, VALID low and the output kept the last
normal sample within 0.001% of full scale. With the output of the vout
comparator (OVLV) tied to VSS in a scratch copy of the tt run, the ramps were
still caught on vo, but both rings were held as valid samples of 1.57 and
-1.59 V, the bench printed 2 flag errors, a lead of -0.5 ticks and a vout
margin of -96.2 mV, and all three rows failed.

15.4 Common mode after a short reset
------------------------------------

With re open in reset, az no longer ties the OTA outputs to VCM, and VCM held
0.803 V at ss_cold through a 6 us reset. The OTA outputs still sat at 1.5 V
in reset, and the sense nodes 245 mV below VCM where azi opened in the first
sample phase (startup bench at ss_cold, commit f95eba8), 218 mV below in the
next. The slow CMFB capacitor (3.6 pF) was tied to VSS, so at power-up its
node started at 0 V with the slow sinks off, and its 1 uA integrator needed
several microseconds to reach them, while the resistive sense of the output
common mode lagged by its own 4 us. The capacitor is now split between VDD
and VSS, so the node starts at VDD/2, near its working point of 0.71 V. A
scratch copy of the same run gave -1.2 mV in the first sample phase and
-1.9 mV in the next, with the input pair's tail at 0.226 V. Both halves of
the capacitor are AC ground, so the common-mode loop margins of
benches/ota_fd_loop.sp at ss_cold moved by less than 0.1 degree (67.6 degrees
at worst), and the ota bench at ss_cold read 79.8 dB at VCM. The startup
bench at commit 4118289 gave the following figures.

.. table:: Sense-node common mode against VCM after a 6 us reset

   ========= ==================== ====================
   Corner    First sample phase   Second sample phase
   ========= ==================== ====================
   tt        -5.3 mV              -5.4 mV
   ss_cold   -1.2 mV              -1.9 mV
   ss_hot    -4.0 mV              -5.4 mV
   ff_hot    -11.0 mV             -11.0 mV
   fs_hot    -7.4 mV              -7.2 mV
   ========= ==================== ====================

15.5 Inputs beyond full scale without a flag
--------------------------------------------

An input past full scale is converted without a flag until its estimate
reaches the comparator's threshold. A scratch copy of the overload deck held
+28, -28, +30, -30 and so on to -48 fF in the low range, one conversion each,
at commit 16dd22d. The error is the held output less VEXC dC/Cf, as a share
of the 0.8 V full scale, so a negative figure for a positive input and a
positive one for a negative input are both short of the ideal.

.. table:: Largest unflagged input and its error, low range

   ========= =============== ============ =============== ============ ==========
   Corner    Largest (+)     Error        Largest (-)     Error        Flagged
   ========= =============== ============ =============== ============ ==========
   tt        36 fF           -2.66% FS    -36 fF          +4.05% FS    38 fF
   ss_cold   36 fF           -0.36% FS    -36 fF          +0.66% FS    38 fF
   ss_hot    36 fF           -2.51% FS    -36 fF          +3.52% FS    38 fF
   ff_hot    34 fF           -21.6% FS    -34 fF          +24.6% FS    36 fF
   fs_hot    below 28 fF     not run      -28 fF          +1.49% FS    28, -30 fF
   ========= =============== ============ =============== ============ ==========

At fs_hot +28 fF, the first conversion after reset, was flagged, so the
positive band lies between 25 and 28 fF there and was not resolved. Each
input here reverses the sign of the held output, so at ff_hot the figures
also carry the hold's loss on a full-scale reversal (15.2). At ff_hot
+28 fF read within 0.6% FS when it followed the reset level.

16. Sequencer and model of the ping-pong hold
=============================================

The figures of this section come from ``bash tb/run.sh`` and from the model
bench at tt (``signoff sim signoff/romer.toml model --corner tt``) on commit
6c0ba78, with ctcore extracted and every other cell as its schematic. That
run took benches/frozen.spice, benches/model/loop.sp and benches/sh_hold.spice
from scratch copies on the ping-pong hold's ports.

16.1 Sequencer testbench
------------------------

tb/seq_tb.sv derives the level of every output from the half tick, the
overload plan of the period and the hold pair that the plan implies, and
checks it after every clock edge and before the next. It runs three
releases. The plan raises the strobe's decision on ovl, on ovlv and on both,
puts one shock on each falling edge of the watch from 21.5 to 30.5 on the
two lines in turn, holds a shock to the next strobe, and pulses both lines
across the falling edges at 0.5, 17.5, 19.5, 20.5 and 31.5, which no
decision reads. A reset in the level shift with OVL still high leaves the
lines high at 30.5 after the release, where no decision may read them
(note 18.1). The testbench also follows which
period each pair sampled, so VALID must show the sample of the period before
and OVER the last normal one.

Each of fourteen single changes to a scratch copy of rtl/seq.sv (watch one
edge late or short, ls not opened by a shock, the hold handed over or let go
in an overloaded period, recover a tick late, x kept, VALID falling a tick
early, one line left out of either decision, the released pair left on OUT,
a wrong reset level of tre_b, a stale OVER, rng loaded at 1.5) gave between
48 and 30700 sequence failures. An unreset hd_a gave unknown_outputs = 1.

The sequencer decks were run at tt on the same commit with ngspice alone.
benches/seq_check.sp (Verilator model through d_cosim) and
benches/seq_check_gates.sp (sky130_fd_sc_hd cells) placed every measured
edge of the second period on its tick of the table, at most 1.22 and
1.27 ns after the clock edge, and the gate-level sequencer drew 1.92 uA. ``bash flow/run.sh`` gave route_violations = 0,
setup_slack_ns = 9.397 and hold_slack_ns = 0.093.

16.2 Channel model
------------------

model/romer.sv follows the phases of the sequencer, and the charge amplifier
is evaluated again whenever a phase or dC moves, so a shock after the strobe
reaches vo and vout. The model's steps are listed below.

=====================  =====================================================
Phase                  Model
=====================  =====================================================
az high                Cf reset and range taken, vo = vout = 0
re high                vo = v / (1 + 1/K_E), clipped to vod_swing; vout = vo
ree opens              v_E, K_E and vo_E held on C_CLS
ls high                vout = v - v_E/((1+K_E)(1+K_LS)) - (v - v_E)/(1+K_LS)
                       and vo = vout - vo_E, vo clipped
st high                ovl = abs(vo) > ovl_vod, ovlv = abs(vout) > ovl_vod
tre of a pair opens    sample = g_sh (vout + out noise) + hold noise
hde of a pair closes   held = sample + hold_memory x OUT
hde and hd high        OUT = held of that pair
=====================  =====================================================

hold_memory was first 1.25e-3, the 1.0 mV of a full-scale 0.8 V sample that
the held output kept after a reversal in the scratch deck of note 13.2. With
the top-plate capacitors of note 14 the square bench gives 0.01 to 0.02 mV at
tt, so hold_memory is now 1.875e-5 (0.015 mV of 0.8 V). It is a constant of
the model bench, as are vod_swing and ovl_vod. The model bench's hold gain
comes from two held samples of opposite sign, so it carries about half of
hold_memory as well.

The model bench at tt printed sens_agree_pct = 0.3695 (31.857 mV/fF from the
transistors, 31.974 mV/fF from the model) and sndr_db = 35.45. The logic
bench runs the model with the parameters of that run through 37 windows,
8 of them overloaded by the estimate or by a shock of either sign after the
strobe, and printed failures = 0.

16.3 Loop gain read from the first row
--------------------------------------

The model bench read the loop gains from the first row of the ac tables,
and the tables of its test held one gain at every frequency, so a read at
200 Hz passed. The gains are now read from the row at 100 Hz, and the test
tables fall as 1/f above it.

16.4 Flagged samples in the model bench's static points
-------------------------------------------------------

The static points of the model bench were taken by held_samples, which
holds an OVER-flagged sample like a VALID one, and benches/model/static.sp
did not save OVER. The deck now saves it, runs to 58.6 us so that the
sample of the last conversion is read at tick 29.5 of its slot, and the
points come from static_samples.

16.5 Parameter copy without its run
-----------------------------------

tests/cases/model_typical.params named commit d02f152 as its source, whose
model.params was not on disk. It is now a copy of the run above, labelled
with it, and a test compares it, to its printed digits, with the newest
model.params at tt under build/signoff.

17. Flags and shocks over the whole range
=========================================

The figures of this section come from ``signoff sim`` runs of the benches
named and of scratch copies of their decks, on the extraction of the drawn
core with every other cell as its schematic, at the corner named.

17.1 VALID raised before the output settled
-------------------------------------------

VALID rose at tick 0.5, one tick after the pairs change roles at 31.5. After
a full-scale reversal the buffer had not settled there: the transfer bench at
tt on commit 6b5cfd7 read OUT 5.1 mV (differential) from its settled value
where VALID rose. With VALID moved to 1.0, the square bench at fs_hot printed
settle_mv = 2.04 (OUT where VALID rises against tick 29.5 of the same slot),
and with VALID at 1.5 it printed 0.11 there, but the run of .ci/run on
commit 083f6b8 gave 0.96 at tt, 1.11 at ss_hot and 19.6 mV at ss_cold. A
scratch copy of that ss_cold deck read OUT 15, 2.5, 0.43 and 0.07 mV short
of its tick-29.5 value at 1.5, 2.0, 2.5 and 3.0, so the top-plate
capacitors of note 14, which halve the buffer's feedback factor, set a time
constant near 90 ns there. VALID and OVER now rise at 2.5 and fall at 30.5,
high for 28 of the 32 ticks (87.5% of the period), and the flag that waits
for the first period after the release is set at 3.0. The square bench with VALID at 2.5
(``signoff sim signoff/romer.toml square`` at each corner, on the work tree
of the commit that moved VALID) gave the figures below.

.. table:: Square bench with VALID at 2.5

   ========= ============= ============ ===========
   Corner    square_pct    vo_end_mv    settle_mv
   ========= ============= ============ ===========
   tt        +0.0023       7.35         0.0059
   ss_cold   -0.0105       6.81         0.668
   ss_hot    -0.0038       6.43         0.0115
   ff_hot    +0.0151       9.68         0.0002
   fs_hot    -0.0441       54.60        0.0546
   ========= ============= ============ ===========

17.2 Shock past the rail at fs_hot
----------------------------------

The shock bench ramps dC from 20 fF at the strobe at 27 fF/us. At fs_hot the
first decision of the watch, at 21.5, comes after vout has passed VDD
(shock_rails -16.5 mV with the final hold, -21.5 mV before it). Between re
opening at 19.5 and ls closing at 20.0 nothing judges vout, and when ls
closes vout first moves by about its estimate swing again, because vo still
sits at its estimate while C_CLS already adds its charge, and only then
returns as vo falls to VCM. Three changes of the watch were run at fs_hot.

.. table:: Attempts on the shock's rail margin at fs_hot

   ================================================  ============  ===============
   Watch                                             shock_rails   overload_flags
   ================================================  ============  ===============
   both comparators decided from 20.5 (3a0d597)      +43.8 mV      5
   OVLV alone at 20.5, both from 21.5 (scratch)      +48.4 mV      5
   OVL alone at 20.5, both from 21.5 (scratch)       -16.5 mV      0
   ================================================  ============  ===============

A decision on vout at 20.5 flags every full-scale conversion at fs_hot,
because the step of the level shift takes vout past the threshold, which
sits only 42 mV above the full-scale estimate at 1.62 V. vo carries only the
change of the input since the estimate, so a decision on vo at 20.5 sees
the ramp too late. The row stays on the pending list with its best figure.
The bench sensor moves VEXC dC/2 a side whenever dC moves. A capacitor whose
plates sit at VEXC and VCM moves (VEXC - VCM) dC/2, a tenth of that at
1.62 V and none at 1.8 V, so the bench is a much harder case than the
sensor.

17.3 Offset after the hold's hand-over repair
---------------------------------------------

The offset bench (30 mismatch samples at tt) gave 18.2 mV as mean plus
3 sigma (sigma 5.57 mV) on commit 6b5cfd7, with the buffers' offset reaching
the output through the ping-pong hold, and 28.4 mV in the run of .ci/run on
commit 083f6b8, against the limit of 20 mV. Between the two commits the
signal path gained the top-plate capacitors and the VCM gate of the hold
(note 14), the OTA's split CMFB capacitor (note 15.4) and the flags' later
timing. Two scratch runs of the offset bench at tt on commit 51adee5, each
with one cell taken back to commit 6b5cfd7, gave 21.1 mV (sigma 6.39 mV) with
the old shsw and 29.8 mV with the old ota_fd. Most of the added spread
therefore comes with the hold's hand-over repair in shsw, whose switches now
charge the top-plate capacitors at every hand-over. The rest, 18.2 against
21.1 mV, is not located. The row is on the pending list with its figure.

17.4 Runs not completed
-----------------------

The crossings at sf and fs (benches/crossings.toml) were started once with
``make crossings`` alongside the run of .ci/run and stopped: each transfer
run there took more than the 30 minutes that signoff allows a run, and no
crossing figure of the final hold was recorded. The unflagged band of note
15.5 was measured before the hold's hand-over repair and was not run again.

18. Release from a long reset
=============================

The figures of this section come from ``signoff sim`` runs of the reset
bench (benches/reset.sp) and of scratch copies of it and of the overload
bench, on the extraction of the drawn core with every other cell as its
schematic, at the corner named. The runs with the old sequencer are on commit
ec09344 and those with the mended one on the work tree of the commit that
mended it.

18.1 Stale latch read after the release
---------------------------------------

In reset pair B holds, and each buffer's only feedback is its C_H, so leakage
moves both outputs together until they reach a rail (about 41 V/s at fs_hot
and ff_hot, 18 ms to the upper rail at fs_hot). The comparators' latches keep
their state through reset. The release counts as tick 30, and the half-tick
register took the lines at 30.5 as a decision of the watch, although no
strobe or watch had run since the reset. A latch left high therefore skipped
the first hand-over, and B kept holding the railed output. At fs_hot and
ff_hot that state then held itself. With OUT within 25 mV of VDD the off hd
PMOS of the tracking pair conducted about 0.94 uA (fs_hot) from OUT into
vout, whose common mode no loop controls from re opening at 19.5 to the end
of the level shift. vout's common mode stood 0.17 V above VCM at 21.0 and
kept rising, the watch flagged the period by 22.0, and the pairs again did
not hand over.

The half-tick register now reads the lines only while the watch runs, from
21.5 to 30.5 of a period that has had its strobe, so the first hand-over
always follows the release and the new holder, charged on VCM in reset,
brings both buffers back to VCM. Nothing else in the logic or the circuit
changed. The reset bench starts from the operating point with RST_N low, B's
top plates and the buffer inputs 0.2 V below VCM, its bottom plates at VDD
and both latches set, and holds +20, -10, +25, -25, +5 and -15 fF in the low
range. It gave the figures below, over the five conversions after the first
complete one.

.. table:: Conversions after the release with both outputs at the upper rail

   ========= =========== ============ ======================== ========================
   Corner    OUT to VDD  Latches set  Old sequencer            Mended sequencer
   ========= =========== ============ ======================== ========================
   tt        5.3 mV      2            0 flagged, -0.857%       0 flagged, -0.857%
   ss_cold   1.1 mV      2            0 flagged, -0.922%       0 flagged, -0.921%
   ss_hot    6.2 mV      2            0 flagged, -0.887%       0 flagged, -0.888%
   ff_hot    21.2 mV     2            5 flagged, -100.2%       0 flagged, -0.853%
   fs_hot    23.8 mV     2            5 flagged, -100.0%       0 flagged, -0.896%
   ========= =========== ============ ======================== ========================

With the mended sequencer the first complete conversion was valid too, within
-0.47% at fs_hot. A scratch copy of the bench that starts both outputs at the
lower rail (top plates 0.2 V above VCM, bottom plates at VSS) gave every
conversion valid within -0.92% at all five corners. tb/seq_tb.sv now expects
the first hand-over after every release, and the old sequencer gave 21102
sequence failures there. The transfer bench at ss_cold gave the same four
figures to six digits with either sequencer (old on ec09344, mended in the
run of .ci/run on commit f9e9d46), so a release from a short reset is
unchanged. ``make crossings`` now runs the reset bench at all fifteen
crossings of benches/crossings.toml. Run on commit 10b350c, each released
with OUT within 26 mV of VDD and both latches set, and each held every
conversion after the first valid, with the worst error -0.923% at
ss_cold_rc_low and -0.842 to -0.914% at the eleven sf and fs crossings.

18.2 Release state lost at the first clock edge
-----------------------------------------------

The first reset bench set only the buffer inputs 0.2 V below VCM. The
sequencer's outputs are low at the operating point, so every hold switch is
open there and B's plates took their own operating points. When hde_b closed
at the first clock edge the buffer input shared charge with B's top plate near
VCM, and at ss_cold OUT sat 709 mV below VDD at the release, so the bench
tested a state near VCM. B's plates now start at the same levels as the
buffer inputs and OUT's, and romer.overload checks at 30.5 that OUT is within
0.1 V of VDD and a latch is set, and fails the run otherwise. OUT then sat
1.1 to 23.8 mV below VDD at the five corners.

18.3 Common-mode drift through a long overload
----------------------------------------------

The holding pair keeps the last normal sample through overloaded periods, and
its common mode drifts as in reset. A copy of the overload bench that also
writes OUTP and OUTN was run on commit aa6e005 with the core extracted. At
tick 16 of periods 5, 6 and 7, all three overloaded, it read the common mode
0.41 mV higher each period at fs_hot and at ff_hot, with OUTP - OUTN held
within 2 uV a period. The higher output of the held full-scale sample stood
357 mV below VDD at fs_hot and 537 mV below it at ff_hot. At that rate it
comes within 25 mV of VDD, where note 18.1 found the leakage, after about
810 overloaded periods (8 ms) at fs_hot and 1240 (12 ms) at ff_hot. The
first normal conversion after such an overload would meet that leakage with
a holder that no release renews, and every later conversion would be
flagged. This was inferred from the drift and the release runs and was not
simulated end to end, and the channel has no defence against it yet. It
stands on the pending list.

