Design review
=============

The plan was reviewed before design work by readers who had no part in it.
They worked concrete cases through the plan and reported only faults that
they could show. Each row below gives the failing case, its severity, the fix
that the plan and the design now carry, and the test or run that covers it.
A row marked open has no covering run yet and is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first read after power-down transfers the charge gathered over the
       whole power-down time, so COL falls by 0.6 V or more, OUTB clips and
       the CDS error passes 50 % while VALID rises.
     - High
     - Power-down holds RST and TX high, the sequencer restarts at cycle 100
       after PD falls, and VALID stays low until a complete read.
     - The read bench starts at PD release and measures the first complete
       read (rows read_typical and read_corners). The sequencer's testbench
       asserts PD in every cycle and checks the power-down state, the restart
       at cycle 100 and VALID (row logic_bench).
   * - R2
     - The column cannot reset to 0.85 V at slow_cold. It resets near
       0.65 V, so a 0.5 V swing ends near 0.15 V.
     - Medium
     - Reset target of 0.65 V or more, column source saturated down to
       0.15 V in weak inversion.
     - Project row pixel_swing, the pixel bench at slow_cold (0.5 V or more).
   * - R3
     - Full scale at gain 4 was defined against 0.5 V of swing, which asks
       for 2 V at OUTB.
     - Low
     - Full-scale light gives 250 mV at COL at tt, and OUTB stays linear
       down to 0.65 V.
     - The read bench with its full-scale light, row read_corners at
       slow_cold.
   * - R4
     - The VCLAMP drop counted one string, but both strings return through
       VCLAMP.
     - Low
     - Budget of 0.07 %, and VCLAMP is driven through 5 ohm in every bench.
     - The gain bench at fast_hot (rows gain_error_g1 and gain_error_g4).
   * - R5
     - The sequencer's leakage at fast_hot can exceed its 550 nA share.
     - Medium
     - About 17 flip-flops of sg13g2_dfrbpq_1, no decap fill, the share set
       from a transistor-level run. A VDDL header is the fallback.
     - The powerdown bench with the sequencer as kit transistors (row
       powerdown_current). The measured leakage is in the design notes.
   * - R6
     - Bright light reads dark, because the photodiode reaches its floor
       before RST falls and COL follows FD down during the reset sample.
     - Medium
     - Anti-eclipse clamp in column_source until the transfer, tracking
       the reset level (see S3).
     - Project rows overload_g4 and overload_g1, the overload bench at ten
       times full-scale light.
   * - R7
     - VCLAMP applied before VDD forward-biases the clamp switch's junctions
       and back-powers VDD.
     - Medium
     - VCLAMP must stay at or below VDD + 0.3 V, and the startup bench ramps
       VCLAMP with VDD.
     - The startup bench (row startup), and the sequencing bench, which
       applies VCLAMP first (row sequencing_read, see R7 in the review of
       the first cut).
   * - R8
     - The level shifter's hardest supply pair, VDDL 1.08 V with VDD 3.6 V,
       was never run.
     - Medium
     - Current-limited pull-ups, and a crossing at VDD 3.6 V and VDDL 1.08 V
       at -20 C in ss and sf.
     - Project row shifter_delay, with VDD at 3.0 and 3.6 V at every corner,
       so slow_cold (ss, -20 C, VDDL 1.08 V) also runs at 3.6 V. The sf and
       fs crossings run in ``make crossings`` (see R8 in the review of the
       first cut).
   * - R9
     - With VDD up before VDDL, the switch controls power up at random.
     - Low
     - Each level shifter powers up in its sleep state.
     - Project row shifter_powerup, in which VDD ramps with VDDL at 0 and
       the shifter must end with OUT low.
   * - R10
     - A transistor-level sequencer makes the read bench take about 13
       minutes at each corner.
     - High for CI
     - Benches that run a read simulate the synthesised sequencer in
       ngspice's d_cosim with Icarus.
     - The read bench's run time, printed by CI.

Second review
-------------

A second reading of the plan found three more cases. Each was run on the
first-cut channel as described below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A .noise run at the SHS operating point gives the noise of one sample
       on HOLD_S. The two samples are 2.05 us apart and their white noise
       adds in power, so the CDS difference has about 1.4 times as much.
     - Medium
     - The noise bench weights the HOLD_S noise density by
       4 sin^2(pi f T), with T = 2.05 us between the SHR and SHS falling
       edges, integrates it and divides by the gain of 4.
     - The noise bench (row noise_cds_g4), which prints the single-sample
       figure beside the CDS figure.
   * - S2
     - With a VDDL header over the sequencer, PD would open the header and
       release the reset together, so the flip-flops could power up with
       reset inactive and start anywhere in the read with VALID high.
     - Medium
     - The header is not built, because the whole channel meets the
       power-down row without it. PD still releases the reset through a
       two-stage synchroniser on CLK, so the counter leaves reset at
       cycle 100 on a clock edge.
     - The powerdown bench, and the read bench, which starts at PD release
       and finds the first VALID after a complete read. A PD release test
       with a header would come with the header.
   * - S3
     - A 0.3 V anti-eclipse limit lets an overexposed pixel be clamped at
       0.35 V at slow_cold. That level is sampled as the reset, so the
       brightest pixels read about 70 % of full scale with VALID high.
     - Medium
     - The anti-eclipse clamp tracks the sampled reset level and holds COL
       about 0.1 V below it until the transfer.
     - Project rows overload_g4 and overload_g1, a read at ten times
       full-scale light that must give at least the full-scale output
       (1 V at gain 4, 0.5 V at gain 1).

Review of the first cut
-----------------------

A review of the landed first cut read its netlists, benches and
configuration, ran single benches to settle each doubt, and ran a set of
read cases apart from the benches. The rows below give the faults that it
showed in the benches and the design, with the run that now covers each.
The figures come from single ``signoff sim`` runs or the make targets
named, on the schematic unless a row names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the clamp open, INP had no DC path in the noise bench but
       ``rshunt``, so the .noise operating point had INP at 16 mV and OUTA,
       OUTB and HOLD_S at 36 mV (tt). Only the hold node's kT/C reached
       HOLD_S, and the row read 21 uV and could not fail.
     - High
     - INP is held at VCLAMP through 1 Gohm, whose weighted noise is
       1.1 uV. The bench prints INP and OUTB - VCLAMP and voids the figure
       by a failed measure unless OUTB lies within 0.2 V of VCLAMP and
       follows four times the offset of INP. The contributors are printed,
       and the budget in the README and the design notes is corrected.
     - Row noise_cds_g4, noise bench at tt: 237.6 uV at 27 C and
       260.4 uV at 85 C. The noise_core bench (``make noise-split``)
       splits the amplifier core's share.
   * - T3
     - The wake, step, gain and mismatch benches loaded VBN with 10 fF,
       while its next stage is the column source's gates, about 0.5 pF.
     - Medium
     - The shared block fixture places a column_source on VBN, on a column
       of its own held near the reset level through 10 kohm.
     - Rows wake_up, settling, gain_error_g1, gain_error_g4 and
       gain_mismatch_g4. At tt the wake-up and settling moved by less than
       1 ns against the same benches with 10 fF, and at slow_cold they read
       0.811 and 0.848 us (0.883 and 0.890 us at 85 C).
   * - T4
     - The loop bench's ``abs(180 + phase)`` turned a crossover phase past
       -180 deg into a positive margin.
     - Medium
     - The margin is signed, with the crossover phase taken against its
       value at 1 kHz.
     - Rows stability_g1, stability_g4 and stability_g1_low_supply. The same
       lines on a three-pole loop of known margin printed 67.6 and
       -31.6 deg, where the old form gave +31.6 deg for the second.
   * - T6
     - HOLD_R slept near 0.1 V until the first SHR, which pulled OUTB from
       1.80 to 0.54 V. OUTB recovered with about 100 ns at slow_cold, and
       HOLD_R ended the 0.8 us window 0.6 mV low, so a first read at low
       light gave a CDS error of about 2 %.
     - Medium
     - SHR and SHS are high in the power-down state, so the hold pair tracks
       OUTB at VCLAMP, and they open on the first clock edge after the
       release. Every other edge of the read sequence is unchanged.
     - Row first_read_g1, first_read bench at every corner: 0.109, 0.231 and
       0.116 % at tt, slow_cold and fast_hot. The same bench with the
       former sequencer gave 2.05 % at slow_cold.
   * - R7
     - The sequencing case that applies VCLAMP before VDD was not run.
     - Medium
     - The sequencing bench holds VCLAMP at 1.8 V for 10 us with VDD and
       VDDL at 0, records the VCLAMP current, then ramps the supplies and
       reads at full-scale light.
     - Row sequencing_read at every corner, at most 0.235 %. VCLAMP then
       delivers 214 to 276 uA into the VDD rail, which the README states
       under its absolute maximum ratings.
   * - R8
     - The level shifter's sf crossing at VDD 3.6 V and VDDL 1.08 V, -20 C,
       was not run.
     - Medium
     - Run in the crossings at ss, sf and fs.
     - ``make crossings``: 3.40 ns in ss, 3.07 ns in sf and 2.87 ns in fs,
       and the shifter powers up in its sleep state in all three.
   * - Cross
     - The crossings of the specification's ranges had been run on the first
       cut only by the review.
     - Medium
     - ``make crossings`` runs each block's shortest bench at ss 3.0 V 85 C,
       ff 3.6 V -20 C, ff 3.0 V 85 C, tt with wcs and with bcs passives, and
       the shifter's supply pair in ss, sf and fs. The worst cases stay as
       rows on locked corners.
     - Rows wake_up_hot, settling_hot (slow_cold at 85 C) and
       stability_g1_low_supply (fast_hot at 3.0 V). In the crossing run on
       commit 66a9d93, with the extracted core, every row held. The slowest
       wake-up and settling were 0.963 and 0.886 us at ss, 3.0 V, 85 C, and
       the thinnest gain-1 margin 54.6 deg at ff, 3.0 V, -20 C.
   * - Small
     - The strings draw current from VCLAMP that the read bench did not
       report. With the clock running in power-down the sequencer drew
       about 6.7 uA from VDDL at tt. The mismatch bench gave no offset
       figure.
     - Low
     - The read bench prints the mean VCLAMP current beside the VDD
       current. A latch-based clock gate (sg13g2_lgcp_1) stops the clock of
       every flip-flop but the synchroniser's in power-down. The mismatch
       bench prints each sample's dark CDS output at gain 4.
     - Read bench at tt: 132.9 uA from VDD and 13.5 uA from VCLAMP.
       Powerdown bench at tt with the clock running: 1.02 uA, and
       0.697 uA at fast_hot with it stopped (row powerdown_current).
       ``make mismatch-cold``, 30 samples at slow_cold with the extracted
       core (commit 66a9d93): gain sigma/mean 0.00458, dark CDS output
       -0.026 to 0.062 mV with a sigma of 0.024 mV.
   * - T2
     - In sleep and power-down, column_source's STACK3 (M10 and M11 both
       off) and XSTACK (M21 and M22 both off) floated.
     - Medium
     - M27 and M28 pull both nodes to VSS while ENB is high.
     - Row sleep_pulls, powerdown bench at every corner: it prints every
       node that a sleep pull holds, starts those that sleep at VSS from
       1.5 V, and counts the ones more than 0.1 V from their rail. It reads
       0 on the extracted core at fast_hot. A scratch copy without M27 and
       M28 read 2 at tt and slow_cold (STACK3 at -0.15 and -0.27 V), and 0
       at fast_hot, where leakage takes the nodes to VSS, which is why the
       row runs at every corner.
   * - T5
     - At slow_cold with OUTB at 0.80 V (full scale at gain 4) the output
       sink MNOA and MNOB had 0.252 V across it against a Vdsat of
       0.238 V, and mismatch was run at tt only.
     - Medium
     - MB7 is 1/4 um instead of 1/3 um, which raises VCN by 81 mV at
       slow_cold and leaves the output cascode 81 mV over its Vdsat at
       fast_hot.
     - Rows sink_headroom and cascode_headroom, headroom bench at every
       corner. It reads the core's node voltages at full scale and the
       Vdsat of probe devices of the sink and cascode sizes biased alike:
       106.8 mV at slow_cold and 81.2 mV at fast_hot, extracted core.
   * - AE
     - The anti-eclipse clamp is a feedback loop that only transients had
       shown. Broken at its sense port, it had 12.6 deg of margin at tt and
       11.6 deg at slow_cold.
     - High
     - A 0.3 pF cap_cmim from X to COL splits the poles at X and COL, and
       M29 holds X at VDD while TX is high, so the transfer cannot couple
       through it. column_source senses the column on a port of its own
       (SENSE), joined to COL at the channel top.
     - Row ae_clamp_stability, ae_loop bench at every corner (voltage and
       current injection at SENSE, clamp engaged on a bright pixel):
       59.8 deg at slow_cold, 60.3 at tt and 60.5 at fast_hot.
   * - Start
     - The start-up branch MS1 draws 1.3 to 1.6 uA while the amplifier is
       awake.
     - Low
     - Not changed. Switching MS1 off once the bias is up needs a latch
       that could not restart a bias that collapses while awake, and the
       slow supply ramp of the startup row, with EN tied to VDD, has no
       sleep phase that would rearm it. The branch is 1.2 % of the read
       current.
     - Row startup at every corner, and row read_current.

Review of the built specification
---------------------------------

A review of the built channel, with every binding row met on the extracted
core, read the circuits, benches, layout and model. It ran the pixel alone at
14 lights, five variants and three corners, the headroom bench at fast_hot,
and the model with parts of it removed and with a planted circuit fault. The
rows below give each finding, the fix and the run that now covers it. A row
marked open has no fix yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pixel's reset did not reset. M1 had drain and gate on VDD, so FD
       floated after the follower's Cgs lifted it at SEL, and the photodiode
       was reset through TX below threshold and kept a history. The response
       to light had a toe and a knee (8.49 % nonlinearity at gain 1, tt), a
       dark level of 101 mV at gain 4, a first read after 1 ms of power-down
       9 to 44 % short, and about 0.6 V of column swing per volt of VDD moved
       between the photodiode's reset and the transfer. No bench judged the
       pixel against light.
     - High
     - M1's drain is the reset drain VRD, tied to VCLAMP, so FD and, through
       TX in strong inversion, the photodiode reset hard to 1.8 V. The
       transfer shares charge between the photodiode and FD, which is linear
       in light. RST and TX rise and fall through 100 kohm and 0.2 pF, so
       the gates' channel charge returns to the reset drain and the
       photodiode's reset level does not follow VDD. New rows judge the
       pixel against light.
     - Rows pixel_swing (0.609 V at slow_cold), dark_level_g4 (7.01 mV
       worst, fast_hot), conversion_gain (3.75 to 3.99 uV/e-),
       first_read_long_sleep and first_read_long_sleep_g1 (0.0084 and
       0.0048 % worst) and supply_step (0.125 % worst), all on the pixel and
       column source alone, and the stretch row cds_nonlinearity_g1 (0.255
       to 0.294 %, model), all in the CI run on commit d5b78a1. The soft
       reset on a scratch copy fails all of them (design notes).
   * - C2
     - At fast_hot the output cascode leaves saturation inside the output
       range (-16.9 mV of margin at OUTB 0.698 V, -58.8 mV at 0.652 V),
       because VCN comes from a diode that rises at fast_hot and the headroom
       bench judges a 1 V output only.
     - Medium
     - VCN for the output cascodes comes from a one-eighth copy of the output
       sink whose gate is on N, so it carries the sink's own current, fed into
       a copy of the cascode above a long device in triode that sets the
       margin. The cascodes are three times wider (36 um). The folded stage's
       cascodes keep the former diode on a net of their own (VCF). The
       headroom rows are judged with OUTB at 0.65 V at every corner, and the
       bench prints no margin unless OUTB is within 5 mV of it.
     - Rows sink_headroom and cascode_headroom at every corner on the
       extracted core (CI run).
   * - C3
     - The drawn core does not match A and B as the README claimed. The
       output group is A A B B B B A A with no dummy fingers, the strings
       alternate loop and replica, and OUTA, OUTB, FB, LN1 and RN1 run as
       adjacent Metal3 tracks, so a sampling kick on OUTB reaches the
       amplifier's input. The VCLAMP return has about 22 ohm of metal that a
       capacitance-only extraction hides.
     - Medium
     - The core is drawn anew. Every string unit is two halves on mirror
       columns of one array with a dummy column at each end, so every unit
       shares the array's centre. The output groups are D AA BB BB AA D and
       the cascodes D A B B A D. The output side and the loop side keep to
       their own tracks with VSS or VCLAMP tracks between them. The VCLAMP
       return is a 3 um bar across the strip, and the layout build computes
       its resistance from the drawn geometry and the kit's sheet and via
       resistances.
     - ``make coupling`` (run coupling in the datasheet): 0.48 fF from OUTB
       and RN1 to FB, LN1 and INM against 24.8 fF before, 0.34 fF from OUTA
       to OUTB against 18.7 fF, VCLAMP return at most 1.92 ohm typical and
       3.12 ohm high, every centroid 0 um apart. Row kickback_ratio at every
       corner on the extracted core (CI run). The layout fault still fails
       LVS (faults check of ``signoff/core.toml``, CI run).
   * - C4
     - Both strings return into VCLAMP, and a drop of V on it moves the
       gain-4 output by about 3 V. In an array of 1000 columns, 0.1 ohm of
       shared reference gives 1.2 % of full scale of banding in a bright row.
     - High for an array
     - The shared VCLAMP bench carries 1000 columns' VCLAMP current through a
       shared impedance beside one column's full-scale read. The datasheet
       (section VCLAMP shared by an array) and the README's VCLAMP row give
       the impedance that keeps a bright row's banding under 0.1 % of full
       scale at gain 4: N times Z at most 7.6 ohm. It also gives what a
       lower string current would buy and cost; the strings keep their size,
       because four times their resistance brings settling close to its
       limit.
     - ``make vclamp-array`` (run vclamp-array in the datasheet). No row
       judges it, because the specification sets no array size or banding
       limit.
   * - C5
     - The core is 251 by 198 um with about 11 % device fill, so a column
       needs about 55,000 um2, which no column-parallel array can use.
     - High as product IP
     - The core is a strip 48.00 um wide and 279.14 um tall (13,399 um2) with
       the Miller capacitors over the bias rows and Metal4 for the rails that
       cross the strip.
     - The layout build (run coupling) and ``signoff/core.toml`` (area figure
       and LVS match of 105 devices, CI run).
   * - M1
     - The model's gain was the product of step ratios from one transient
       of the whole transistor chain, so model_agreement compared the
       transistors with themselves and passed with terms removed or with
       the clamp capacitor fault planted.
     - High
     - Each term comes from a run of its own block at the corner: the
       clamp's capacitances in closed loop, the string ratio from a DC run,
       the loop gain and poles from AC loop runs, the output match from the
       AC transfer, the hold gain from the hold pair alone, and the pixel's
       swing from FD's charge curve, a shared capacitance from a probe
       column and the follower's DC curve. The read that judges it replays
       the transistor controls through every analog block.
     - Row model_agreement at every corner, the design notes' table of terms
       removed in turn, and the planted fault model_follower_left_out,
       caught by model_agreement (CI run).
   * - M2
     - Fourteen changes to the model's code passed all 55 model tests, and a
       density check used an absolute tolerance larger than its quantity.
     - High
     - The model's tests name their absolute tolerance, scaled to the
       quantity, and known-answer cases cover the equations and the
       composition's steps (the mid-scale light, the gain that refers the
       noise, the CDS interval, the match's direction, agreement in both
       orders, the linearity range, femto).
     - ``make model-mutations``: 22 deliberate changes, each caught by one
       or more tests (``doc/model_mutations.txt``).
   * - M3
     - The linearity figure was a scalar gain times the follower's swing, so
       the channel added nothing, and its range moved with the corner on
       five uneven points.
     - Medium
     - The model scales its lights at each corner to each gain's full
       scale, sweeps eleven evenly spaced lights from dark, and takes each
       light's column levels through the channel's transfer, first from ramp
       runs of the clamp, core, strings and hold pair, and since the model's
       rebuild from a DC sweep of that stage through the clamp's
       attenuation and the hold gain.
     - Stretch row cds_nonlinearity_g1 and row cds_nonlinearity_g4, which
       print the top output of each sweep (499.99 to 500.09 mV and 1000.2
       to 1000.6 mV) and the channel's own share (0.005 % at most), CI run
       on commit d5b78a1. ``make light-sweep`` runs the same lights through
       the whole channel as transistors.
   * - M4
     - The model's settling and wake-up leave out slewing (settling 22 to
       26 % short of the step bench, wake-up 7 to 18 % long), and nothing
       compares them.
     - Medium
     - The model does not slew: a 2.5 mV step settles in the same shape as
       the 250 mV step. The error was a fitted output transfer, now
       replaced by the low-frequency match, with the column's input pole,
       the bench's edge, a slew segment from the slew run's peak current
       over the hold pair's capacitance, and the bias start from a start-up
       run.
     - Rows model_settling and model_wake at every corner, against step and
       wake runs that the model bench makes itself (CI run).
   * - M5
     - No planted fault moves a row on a model figure.
     - Medium
     - The clamp capacitor fault stands a second time against the model's
       gain error at gain 1, and a planted change of the model's code (the
       follower left out) against model_agreement. The floating-diffusion
       fault's effect on the model is kept.
     - Faults check of the CI run, and ``make model-fd-fault``
       (``doc/model_fd_fault.txt``: 27.4 against 9.80 uV/e- at tt).
   * - Small
     - The photon-transfer curve left out the photodiode's reset noise, and
       its dip was the pixel's knee. The README gave 90 LVS devices where
       the report gives 99. The design notes and the README gave different
       setup slacks. The model's mid-scale light was the tt light at every
       corner, the noise benches refer by a typed gain of 4, and the flow
       times both corners with one RC model.
     - Low
     - The photon-transfer curve is drawn at the simulated lights with the
       reset noise in its floor. The README and the datasheet gave 99
       devices, and give the count of the latest report since the core was
       redrawn as a strip. The two slacks belong to two paths, and the
       design notes name both. The model
       finds its mid-scale light at each corner. The noise benches measure
       their gain from COL to HOLD_S at 10 kHz. The flow's notes say that its
       platform has one RC model.
     - ``make ptc linearity`` (run model-plots in the datasheet) and the LVS
       report of the CI run on commit d5b78a1. The model's mid_light_na at
       each corner (0.259, 0.279 and 0.241 nA) and the noise bench's
       noise_gain (3.986 at tt), CI run on commit e7837cc.

Review of the hard-reset pixel
------------------------------

A review of the hard-reset pixel derived its reset noise for the read
sequence's order of edges, and ran the pixel, noise and overload benches at
slow_cold and tt. The rows below give each finding, the fix and the run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Charge sharing with a capacitor photodiode left reset noise that CDS
       could not cancel, 505 / 435 / 587 uV at the column at tt / slow_cold
       / fast_hot, so the read held 548 uV against the 400 uV of the noise
       row, which as a ``.noise`` estimate read 212 uV.
     - High
     - The photodiode is modelled as pinned, so the reset and the transfer
       empty it and CDS cancels FD's kT/C. What remains is the kT/C of the
       0.19 fF on TX's photodiode side. A project row adds that reset noise
       to the ``.noise`` estimate, with the pixel's capacitances from an AC
       run in the same deck. Two capacitor-photodiode pixels (FD enlarged,
       and TX held high through the signal sample) were run and not adopted
       (design notes).
     - Row read_noise_g4, 223.4 uV at 27 C and 246.3 uV at 85 C, tt (run
       CI); the other processes in run noise-corners.
   * - P2
     - ``pixel_swing`` refitted its least-squares line at each candidate top
       light and was judged at slow_cold only, while tt was the narrowest
       corner.
     - Low
     - The row runs at every corner against one least-squares line, fitted
       once from dark to the first light that reaches 0.5 V, the line of the
       nonlinearity rows. The pixel bench prints the range against the line
       through dark and the top light as well, which is 0.43 to 0.48 V with
       the pinned photodiode, below 0.5 V.
     - Row pixel_swing, 0.511 V at tt, 0.528 V at slow_cold and 0.549 V at
       fast_hot (run CI), and the pixel bench's swing_endpoint_v.
   * - P3
     - The overload read took gain 1 at five times its full scale, not ten.
     - Low
     - Gain 4 reads at 5.25 nA and gain 1 at 10.55 nA, ten times each
       gain's full-scale light at tt.
     - Rows overload_g4 and overload_g1 (run CI).
   * - P4
     - At 10 to 100 times full-scale light the photodiode and FD fall to
       about -0.4 to -0.6 V, and their junctions conduct, which in an array
       injects into the substrate.
     - Low
     - Stated in the datasheet with the overload bench's lowest photodiode
       and FD levels at 100 times gain 4's full scale. A raised TX low level
       keeps the photodiode above 0 V only while RST holds FD; once RST falls
       before the reset sample, the overflow pulls FD below 0 V at any TX
       low level, so it was not adopted (design notes).
     - Overload bench figures photo_min_100x_v and fd_min_100x_v (run CI).
   * - P5
     - A dip of VCLAMP between the photodiode's reset and the read moved the
       next read by about half the dip, and nothing stated what this asks of
       VCLAMP.
     - Low
     - The pinned photodiode forgets VCLAMP at its reset, and FD's reset
       level cancels in CDS. The VCLAMP dip bench measures what is left,
       and the datasheet's VCLAMP section gives it as noise and ripple limits.
     - VCLAMP dip bench (run vclamp-dip).
