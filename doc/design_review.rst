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
       read (rows read_typical and read_corners).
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
     - The startup bench (row startup). The sequencing case that applies
       VCLAMP first is open.
   * - R8
     - The level shifter's hardest supply pair, VDDL 1.08 V with VDD 3.6 V,
       was never run.
     - Medium
     - Current-limited pull-ups, and a crossing at VDD 3.6 V and VDDL 1.08 V
       at -20 C in ss and sf.
     - Project row shifter_delay, with VDD at 3.0 and 3.6 V at every corner,
       so slow_cold (ss, -20 C, VDDL 1.08 V) also runs at 3.6 V. The sf
       crossing is open.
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
