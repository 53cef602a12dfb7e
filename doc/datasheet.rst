regent-column readout channel
=============================

regent-column is a duty-cycled column readout channel for a CMOS image sensor
on IHP SG13G2. It reads one pixel column. A 4T pixel drives a 2 pF column
line, a 4 pF cap_cmim clamp stores the reset level, and an operational
mirrored amplifier (OMA) amplifies the change by 1 or 4. The OMA has two
identical current outputs. Output A closes the loop through an rppd string of
four 12.5 kohm units (each two halves in series) that returns to VCLAMP, and
output B drives a matched replica string whose top node (OUTB) is sampled, so
the kickback of the sample-and-hold lands outside the loop, and what reaches
the amplifier's input stays under 0.33 % of the kick on OUTB (row
kickback_ratio). Two hold capacitors of 1 pF keep the reset and signal levels
(HOLD_R, HOLD_S) for the column ADC. A read sequencer in sg13g2 standard
cells wakes the analog part for each read, takes one correlated double
sampling (CDS) pair at gain 1 or 4 and puts the channel back to sleep. The
CDS output is HOLD_R - HOLD_S. Full scale is 0.5 V at gain 1 and 1 V at gain
4, which is 250 mV of column swing at gain 4.

The pixel resets hard to VCLAMP, and its pinned photodiode empties completely
into the floating diffusion (FD) at the transfer, so the CDS output is linear
in light, cancels FD's reset noise, and does not depend on how long the pixel
slept, on what it read before or on VDD between its reset and its read. The
conversion gain at the column is about 9.6 uV per electron.

.. code-block:: text

                   VDD 3.3 V                                     VCLAMP 1.8 V
                      |                                                |
   PHOTO --[pixel_4t]-+-- COL ---+--||------ INP ----+-------+   +-----+--------+
    photodiode  RST TX SEL  2 pF |  C_CLAMP 4 pF     |       |   |              |
    VRD = VCLAMP            wire |            [input_clamp]  |   loop string    replica string
                          [column_source]                    |   4 x R_U        4 x R_U
                           VBN from the core            +----+----+  |           |
                                                 INM <--|   oma   |--+ OUTA      |
                                                        |  core   |              |
                                                        |         |------ OUTB --+--[sample_hold]-- HOLD_R
                                                        +---------+                   2 x 1 pF  -- HOLD_S
   CLK, PD, GAIN (VDDL) --[read_sequencer]-- 8 x [level_shifter] -- EN SEL RST TX CLAMP SHR SHS G4 (VDD)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD, analog supply
     - 3.0 to 3.6 V
   * - VDDL, logic supply
     - 1.08 to 1.32 V
   * - VCLAMP, clamp reference, string return and pixel reset drain
     - 1.8 V from a source of 5 ohm or less for one channel, and N times
       the impedance at most 7.6 ohm for N columns that share it
   * - Temperature
     - -20 to 85 C
   * - CLK
     - 20 MHz, VDDL levels, may stop while PD is high
   * - Load on HOLD_R and HOLD_S
     - 0.5 pF each (the column ADC)
   * - Column line
     - 2 pF of wire

VCLAMP between the photodiode's reset and the read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The photodiode and FD reset to VCLAMP. A dip of VCLAMP after the photodiode's
reset (cycles 59 to 112 of one read) reaches the next read only through the
small capacitance on TX's photodiode side, because the pinned well empties
whatever VCLAMP is, and FD's reset level cancels in CDS. A 4 mV dip moved the
next read's column swing by 0.008 to 0.016 mV, a weight of 0.0021 to 0.0040
of the dip, or at most 0.0016 % of gain 4's full scale per millivolt (VCLAMP
dip bench on the pixel and column source schematics, dark and full-scale
light at tt, slow_cold and fast_hot, run vclamp-dip). Noise or ripple on VCLAMP in that interval therefore needs to
stay below about 60 mV to hold a read within 0.1 % of full scale. Changes of
VCLAMP between the reset and signal samples enter through the strings
instead, at about three times the change at gain 4 (design review of the
built specification, C4), and set the limit on VCLAMP's noise within a read.

VCLAMP shared by an array
~~~~~~~~~~~~~~~~~~~~~~~~~

Both strings return into VCLAMP, so each column draws a current from it that
follows its own output, up to 36.6 to 43.8 uA at gain 4's full scale. In a
column-parallel array every column of a bright row draws it at once, and the
drop across the shared impedance Z (source and distribution together) moves
the gain-4 output of every column by about three times that drop. The shared
VCLAMP bench reads at full scale while a source beside the column draws 999
times the column's VCLAMP current through Z, for 1000 columns that read the
same light.

.. list-table::
   :header-rows: 1

   * - Corner
     - Column current at full scale, gain 4
     - CDS error at 10 mohm, gain 4
     - CDS error at 100 mohm, gain 4
     - Z for 0.1 % of full scale, 1000 columns
   * - tt
     - 39.9 uA
     - 0.119 %
     - 1.178 %
     - 8.38 mohm
   * - slow_cold
     - 36.6 uA
     - 0.109 %
     - 1.081 %
     - 9.15 mohm
   * - fast_hot
     - 43.8 uA
     - 0.131 %
     - 1.291 %
     - 7.63 mohm

To keep a bright row's banding under 0.1 % of full scale at gain 4, an array
of N columns needs N times Z below about 7.6 ohm (7.6 mohm for 1000 columns,
fast_hot). At gain 1 the output does not depend on VCLAMP, and the error stays
under 0.0002 % up to 100 mohm (run vclamp-array). A lower string current
would relax this in proportion. With both strings twice as long the column
current halves and the allowed Z doubles, settling at tt even improves
(0.53 against 0.72 us), but the noise rises by 11 %, the gain-1 phase margin
falls by 4 degrees and the sink's margin at slow_cold falls to 45 mV unless
the VCN stack is resized. At four times the string resistance, OUTB's time
constant (about 200 kohm times 1.5 pF) dominates and settling at tt reaches
1.30 us, close to its 1.5 us limit (bench runs on scratch schematics with
longer string halves). The strings are kept at their present size.

Absolute maximum ratings
------------------------

VCLAMP must never rise above VDD + 0.3 V. Above that level the clamp
switch's junctions conduct and VCLAMP back-powers VDD. With VDD held at 0 V
and VCLAMP at 1.8 V, VCLAMP delivers 238 uA at tt, 214 uA at slow_cold and
276 uA at fast_hot, and nearly all of it leaves through VDD (sequencing bench,
extracted core, run CI). The channel
reads normally once VDD is up, and the sequencing row holds that first read
within 1 %. The other pins are limited by the kit's ratings of its 3.3 V
devices (VDD domain) and of the standard cells (VDDL domain).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - CLK
     - input
     - VDDL
     - 20 MHz clock, may stop while PD is high
   * - PD
     - input
     - VDDL
     - power-down, high is off, asynchronous, and held high while VDD and
       VDDL rise
   * - GAIN
     - input
     - VDDL
     - 0 for gain 1, 1 for gain 4, taken at each wake
   * - VCLAMP
     - input
     - 1.8 V
     - clamp reference, string return and the pixel's reset drain
   * - PHOTO
     - analog
     -
     - photodiode node
   * - COL
     - analog
     -
     - column line
   * - HOLD_R, HOLD_S
     - output
     - 0.65 to 1.8 V
     - held reset and signal levels
   * - VALID
     - output
     - VDDL
     - high from the end of a complete read's SHS until the next SHR or PD

Read sequence
-------------

A read lasts 112 cycles of 50 ns, and reads repeat every 200 cycles (10 us)
while PD is low. A cycle number names the clock period that starts with the
rising edge on which the control changes.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Event
   * - 0
     - EN and SEL rise, the amplifier wakes and G4 takes GAIN
   * - 30
     - RST falls
   * - 40
     - CLAMP falls, the clamp capacitor holds the reset level
   * - 41 to 57
     - SHR is high, HOLD_R samples the reset level
   * - 58 to 68
     - TX is high, the photodiode shares its charge with FD
   * - 59 to 98
     - SHS is high, HOLD_S samples the signal level
   * - 99
     - VALID rises, RST rises
   * - 100 to 110
     - TX is high and, with RST, resets the photodiode and FD to VCLAMP
   * - 112
     - EN and SEL fall and CLAMP rises, the channel sleeps

PD puts the sequencer into power-down at once, without a clock edge. The
sequencer has no other reset, so PD must be high while the supplies rise. With
PD low at power-up, the first read can be incomplete and VALID can still rise
after it. In power-down, RST and TX are high, so the photodiode is held in
reset, and SHR and SHS are high as well, so the hold pair tracks OUTB, which
the replica string holds at VCLAMP while the amplifier is off. The release of
PD passes a two-stage synchroniser, and the sequencer then starts at cycle 100
and opens SHR and SHS on its first edge (cycle 101). The first read therefore
has a full integration, and VALID stays low until a complete read. Only the
synchroniser sees the clock in power-down, because a latch-based clock gate
(sg13g2_lgcp_1) opens on the release.

G4 keeps the gain taken at the last wake between reads and is 0 in
power-down. A change of GAIN during a read has no effect until the next wake.

RST and TX rise and fall with a 20 ns time constant, set by 100 kohm of rppd
and 0.2 pF of cap_cmim after each of their level shifters. While the reset
and transfer devices turn off, their channel charge then drains to VCLAMP,
so the photodiode's and FD's reset levels do not follow VDD. Integration
starts at TX's fall at cycle 110 and ends at its fall at cycle 68 of the next
read, 7.9 us later.

Pixel
-----

The reset device's drain is the pixel's port VRD, which the channel ties to
VCLAMP. RST is at VDD when high, so the reset device stays in strong
inversion and FD resets to 1.8 V exactly, at every corner and whatever FD
held. The photodiode is the bench's model of a pinned photodiode, a well that
holds 20 fF per volt below its pinning voltage of 0.9 V and is empty above
it, beside a photocurrent. TX, in strong inversion, lifts the photodiode
above its pinning voltage from cycle 100 to 110 while RST holds FD, which
empties the well, and the transfer at cycle 58 moves every electron onto FD.
FD stays above 1.1 V at gain 1's full scale, well clear of the pinning
voltage, so the transfer is complete at every light up to full scale, and
FD alone (13.5 fF) sets the conversion gain. The CDS cancels FD's reset
level and its kT/C noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - FD's reset level, end of the hard reset
     - 1.800 V
     - 1.800 V
     - 1.800 V
   * - Column reset level
     - 0.834 V
     - 0.791 V
     - 0.871 V
   * - Conversion gain at the column
     - 9.59 uV/e-
     - 8.93 uV/e-
     - 10.30 uV/e-
   * - Light for gain 4's full scale (250 mV of column swing)
     - 0.525 nA
     - 0.564 nA
     - 0.488 nA
   * - Light for gain 1's full scale (0.5 V of column swing)
     - 1.053 nA
     - 1.132 nA
     - 0.980 nA
   * - FD's capacitance / the photodiode side's while TX is off
     - 13.50 / 0.188 fF
     - 14.46 / 0.193 fF
     - 12.54 / 0.182 fF
   * - Linear swing, one fitted line / endpoint line
     - 0.511 / 0.455 V
     - 0.528 / 0.477 V
     - 0.549 / 0.429 V

The column reset level comes from the read bench (extracted core) and the
other figures from the pixel bench (pixel and column source schematics), in
run CI, except the capacitances, which come from the noise bench's AC run of
the pixel schematic (run CI at tt, and run noise-corners at 27 C for the
slow_cold and fast_hot processes and supplies).
The light for full scale is 0.525 nA in every bench that reads at gain 4's
full scale, the tt figure.

The linear swing is the largest column swing from dark whose lights all lie
within 2.5 mV (0.5 % of 0.5 V) of one least-squares line, fitted once from
dark to the first light that reaches 0.5 V, which is the line that the
nonlinearity rows take. The row pixel_swing judges that figure at every
corner. Against the line through dark and the range's top light, the
stricter reading, the range ends at 0.43 to 0.48 V, because the response
bows by about 2.7 mV at mid-range (section Linearity and photon transfer).
Both come from the pixel bench's lights, 0.12 nA apart, so each figure is the
swing of the last light within the line, not an interpolated edge.

Strong light fills the well before the read. At ten times each gain's
full-scale light the read still clips to full scale (rows overload_g4 and
overload_g1), but the photodiode and FD fall below VSS and their junctions
conduct, which in an array injects charge into the substrate. The lowest
levels during the read at 100 times gain 4's full-scale light (52.5 nA) are
given below (overload bench, extracted core with the other blocks as
schematics, run CI).

.. list-table::
   :header-rows: 1

   * - Lowest level at 100 times full scale
     - tt
     - slow_cold
     - fast_hot
   * - PHOTO
     - -0.443 V
     - -0.548 V
     - -0.327 V
   * - FD
     - -0.420 V
     - -0.521 V
     - -0.306 V

An overflow path through a raised TX low level keeps the photodiode above
VSS only while RST holds FD, so it was not adopted (design notes, overflow
through TX's low level).

The photodiode is a model, because the kit has no photodiode. It is pinned
because the photodiode of a 4T pixel is: a capacitor in its place cannot
empty, so the transfer shares its charge with FD and leaves reset noise that
CDS cannot cancel, about 505 uV at the column at tt, more than the 400 uV of
the whole read (model with the extracted core, CI run on commit d5b78a1). Its charge, not its capacitance, is written as
a function of PHOTO, so that a transfer across the pinning voltage keeps
every electron in the solver.

Performance
-----------

Each result is the worst over the corners tt (typical, VDD 3.3 V, VDDL
1.2 V, 27 C), slow_cold (ss with wcs passives, 3.0 V, 1.08 V, -20 C) and
fast_hot (ff with bcs passives, 3.6 V, 1.32 V, 85 C) unless the Where column
names one. The View column says what was simulated. In the extracted core
view the amplifier core (oma_core, with both strings and their switches) is
the netlist that Magic extracts from its layout, with its wiring capacitance,
and the other blocks are schematics with the kit's junction areas and
estimated wire loads. Schematic rows contain no amplifier. Benches
that run a read simulate the synthesised sequencer in d_cosim, and the
powerdown bench runs it as kit transistors. The Run column names the run in
the table of runs at the end.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 14 12 8

   * - Figure
     - Limit
     - Result
     - Where
     - View
     - Run
   * - Wake-up to 0.1 % of final, gain 4, mid-scale input
     - at most 2 us
     - 0.812 us
     - slow_cold
     - extracted core
     - CI
   * - Wake-up, ss at 3.0 V and 85 C
     - at most 2 us
     - 0.900 us
     - slow_cold, 85 C
     - extracted core
     - CI
   * - Settling of a 1 V output step to 0.1 %, gain 4
     - at most 1.5 us
     - 0.849 us
     - slow_cold
     - extracted core
     - CI
   * - Settling, ss at 3.0 V and 85 C
     - at most 1.5 us
     - 0.893 us
     - slow_cold, 85 C
     - extracted core
     - CI
   * - Gain error, gain 1
     - at most 1 %
     - 0.151 %
     - fast_hot
     - extracted core
     - CI
   * - Gain error, gain 4
     - at most 1 %
     - 0.279 %
     - fast_hot
     - extracted core
     - CI
   * - Gain mismatch at gain 4, sigma/mean of 30 seeded samples
     - at most 0.005
     - 0.0041
     - tt
     - extracted core
     - CI
   * - CDS noise at gain 4, input-referred, estimate from .noise
     - at most 400 uV
     - 232.9 uV (210.8 uV at 27 C)
     - tt, 85 C
     - extracted core
     - CI
   * - Read noise at gain 4, input-referred, .noise estimate and the pixel's reset noise in power
     - at most 400 uV
     - 247.0 uV (224.0 uV at 27 C)
     - tt, 85 C
     - extracted core
     - CI
   * - Mean VDD current over a full-scale read
     - at most 300 uA
     - 134.2 uA
     - tt
     - extracted core
     - CI
   * - Power-down current, both supplies, clock stopped
     - at most 1 uA
     - 0.695 uA
     - fast_hot
     - extracted core
     - CI
   * - Full read at full-scale light, gain 4, CDS error
     - at most 1 %
     - 0.220 %
     - tt
     - extracted core
     - CI
   * - Full read at every corner, CDS error
     - at most 1 %
     - 0.274 %
     - fast_hot
     - extracted core
     - CI
   * - Phase margin, gain 1 / gain 4
     - at least 50 deg
     - 54.4 / 80.9 deg
     - fast_hot
     - extracted core
     - CI
   * - Phase margin at gain 1, ff at 3.0 V and 85 C
     - at least 50 deg
     - 53.6 deg
     - fast_hot, 3.0 V
     - extracted core
     - CI
   * - Bias start-up to 1 % (EN release and 100 us supply ramp)
     - at most 1 us
     - 0.487 us
     - slow_cold
     - extracted core
     - CI
   * - Output sink over its Vdsat, OUTB at 0.65 V, gain 4
     - at least 50 mV
     - 66.7 mV
     - slow_cold
     - extracted core
     - CI
   * - Output cascode over its Vdsat, OUTB at 0.65 V, gain 4
     - at least 50 mV
     - 66.0 mV
     - fast_hot
     - extracted core
     - CI
   * - Kickback at INM over the kick at OUTB, sampling edges, gain 4
     - at most 1 %
     - 0.328 %
     - fast_hot
     - extracted core
     - CI
   * - OUTA back within 0.1 % after a sampling edge
     - at most 800 ns
     - 40.5 ns
     - slow_cold
     - extracted core
     - CI
   * - Model against transistors, settled mid-scale CDS output
     - at most 0.2 % of full scale
     - 0.078 %
     - tt
     - model and extracted core
     - CI
   * - Model's gain error, gain 4
     - at most 1 %
     - 0.212 %
     - fast_hot
     - model, extracted core in its block runs
     - CI
   * - Model's gain error, gain 1
     - at most 1 %
     - 0.123 %
     - slow_cold
     - model, extracted core in its block runs
     - CI
   * - Model's settling against the step bench that it runs
     - within 10 %
     - 2.2 %
     - slow_cold
     - model and extracted core
     - CI
   * - Model's wake-up against the wake bench that it runs
     - within 10 %
     - 9.0 %
     - slow_cold
     - model and extracted core
     - CI
   * - CDS nonlinearity at gain 1 (stretch)
     - at most 0.5 % of 0.5 V
     - 0.364 %
     - fast_hot
     - model
     - CI
   * - CDS nonlinearity at gain 4
     - at most 0.5 % of 1 V
     - 0.140 %
     - fast_hot
     - model
     - CI
   * - Sequencer testbench, failed checks
     - 0
     - 0
     - no corner
     - RTL and synthesised netlist
     - CI
   * - Sequencer reset test, unknown outputs
     - 0
     - 0
     - no corner
     - synthesised netlist
     - CI
   * - Sequencer setup slack, 5 % derate
     - at least 0 ns
     - 38.39 ns
     - slow
     - routed sequencer
     - CI
   * - Sequencer hold slack, 5 % derate
     - at least 0 ns
     - 0.124 ns
     - fast
     - routed sequencer
     - CI
   * - Sequencer routing, DRC and antenna violations
     - 0
     - 0
     - no corner
     - routed sequencer
     - CI
   * - Pixel's linear column swing, within 0.5 % of 0.5 V of one fitted line
     - at least 0.5 V
     - 0.511 V
     - tt
     - pixel and column source
     - CI
   * - Dark level at gain 4
     - at most 20 mV
     - 1.71 mV
     - fast_hot
     - pixel and column source
     - CI
   * - Conversion gain at the column
     - 8.16 to 11.04 uV/e-
     - 8.93 to 10.30 uV/e-
     - every corner
     - pixel and column source
     - CI
   * - First read after 1 ms of power-down against the second, gain 4 / gain 1
     - at most 0.5 %
     - 0.0002 / 0.0005 %
     - fast_hot
     - pixel and column source
     - CI
   * - Read after VDD stepped from 3.0 to 3.6 V against a steady 3.6 V, gain 4
     - at most 1 %
     - 0.254 %
     - slow_cold
     - pixel and column source
     - CI
   * - Level shifter delay into 200 fF, VDD 3.0 and 3.6 V
     - at most 10 ns
     - 4.26 ns
     - fast_hot, 3.0 V
     - schematic
     - CI
   * - Level shifter in its sleep state after power-up with VDDL at 0
     - 1
     - 1
     - every corner
     - schematic
     - CI
   * - CDS output at ten times full-scale light, gain 4 / gain 1
     - at least 1000 / 500 mV
     - 1740 / 684 mV
     - slow_cold
     - extracted core
     - CI
   * - Anti-eclipse clamp loop, phase margin when engaged
     - at least 50 deg
     - 59.1 deg
     - fast_hot
     - schematic
     - CI
   * - First read after power-down, 10 % of full-scale light, gain 1, CDS error
     - at most 1 %
     - 0.279 %
     - slow_cold
     - extracted core
     - CI
   * - First read after VCLAMP was up 10 us before VDD, CDS error
     - at most 1 %
     - 0.274 %
     - fast_hot
     - extracted core
     - CI
   * - Sleep-pulled nodes more than 0.1 V off their rail in power-down
     - 0
     - 0
     - every corner
     - extracted core
     - CI
   * - Settling of the core alone, 1 V step, gain 4
     - at most 1.5 us
     - 1.099 us
     - slow_cold
     - extracted core
     - CI
   * - Read bench run time, one thread
     - at most 5 min
     - 151 s
     - tt
     - extracted core
     - CI

The pixel and column source view runs the pixel and its column source alone,
driven by the read sequence's edges through the channel's level shifters and
switch drivers, and takes a gain-G output as G times the column swing. These
rows judge the pixel against light, while the read rows judge the whole
channel's CDS output against the gain times its column swing. The full read
uses 0.525 nA on the pinned photodiode, the light that gives 250 mV on COL at
tt, and that light gives 251.3, 234.3 and 269.8 mV on COL at tt, slow_cold and
fast_hot (read bench, extracted core, run CI). The CDS noise figure is an
estimate from ``.noise`` with the 4 sin^2(pi f T) weighting of the CDS,
because ngspice has no periodic noise analysis. The read noise row adds the
reset noise that the pixel leaves to it in power (section Noise).

The headroom rows judge the output stage at the lowest output, OUTB at 0.65 V
(1.15 V below VCLAMP), where the sink carries the most current. The output
cascodes take their gate VCN from a one-eighth copy of the output sink, whose
gate is on the class-AB node N, so the copy carries the sink's own current.
A PMOS mirror feeds that current into a copy of the cascode over a long
device in triode, which sets the sink's drain about 70 to 110 mV over its
saturation voltage at every corner. The folded stage's cascodes keep a fixed
bias of their own (VCF), because a VCN that follows the signal would push
the folded stage's sinks into triode at the reset level. The kickback rows
close SHR, then SHS, onto a discharged hold capacitor and ADC load with OUTB
at the reset level, the largest kick that a read gives, and compare the peak
at INM with the peak at OUTB.

Light sweep
-----------

The whole channel, as transistors with the extracted core, reads eleven
evenly spaced lights from dark to each gain's full scale at each corner, the
lights scaled by the pixel bench of that corner (run light-sweep, read bench,
first complete read after power-down release). The table gives the
nonlinearity as a share of that gain's full scale, against the least-squares
line and against the line through dark and the top light. The channel's
figure takes the CDS output against the column swing, and the whole
channel's against the electrons of each light, so the difference between
them is the pixel's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain
     - Full-scale light
     - Channel, fit / end points
     - Whole, fit / end points
     - Dark level
     - Top light's output
   * - tt
     - 4
     - 0.525 nA
     - 0.006 / 0.009 %
     - 0.135 / 0.213 %
     - 5.23 mV
     - 1002.5 mV
   * - tt
     - 1
     - 1.053 nA
     - 0.002 / 0.002 %
     - 0.388 / 0.594 %
     - 1.30 mV
     - 496.3 mV
   * - slow_cold
     - 4
     - 0.564 nA
     - 0.004 / 0.006 %
     - 0.123 / 0.220 %
     - 4.72 mV
     - 1003.5 mV
   * - slow_cold
     - 1
     - 1.132 nA
     - 0.010 / 0.014 %
     - 0.282 / 0.477 %
     - 1.16 mV
     - 497.7 mV
   * - fast_hot
     - 4
     - 0.488 nA
     - 0.004 / 0.005 %
     - 0.157 / 0.246 %
     - 6.63 mV
     - 1001.0 mV
   * - fast_hot
     - 1
     - 0.980 nA
     - 0.001 / 0.002 %
     - 0.372 / 0.594 %
     - 1.66 mV
     - 495.9 mV

The channel from the column to the hold pair is straight within 0.015 % of
full scale, and the whole channel's bow is the pixel's, as in the model. The
whole channel's nonlinearity at gain 1 lies between 0.28 and 0.39 % from the
least-squares line, against the model's 0.32 to 0.36 % and the stretch row's
0.5 %. Against the line through dark and full scale it reaches 0.59 % at tt
and fast_hot. The whole channel's dark level at gain 4 (4.7 to 6.6 mV) lies
above the pixel bench's four times the dark column swing (0.65 to 1.71 mV,
dark_level_g4 row), and the model, which replays the read's own controls,
gives 4.3 to 6.5 mV like the whole channel. All stay below 20 mV. The
difference was not traced. It lies between the pixel's first read in the read
bench and its second read in the pixel bench, or in the pixel bench's PWL
control drive, which the read and the model take from the sequencer.

Channel model
-------------

The Python model in ``model/`` composes the channel from runs of its blocks
that it makes at each corner through the sign-off's header and the extracted
core. Each term is an equation of ``model/channel.py`` and comes from the
run of its own block, at the level of a mid-scale read, in the table below.
The model's settled mid-scale CDS output is then compared with one
transistor read at the same corner and light, the light for half of gain 4's
full scale at that corner. That read runs every analog block of the channel
as transistors, with the supply and controls that the pixel run made with
the co-simulated sequencer and the level shifters. The figures are from the
model bench of run CI.

.. list-table::
   :header-rows: 1

   * - Term, equation
     - Block run
     - tt
     - slow_cold
     - fast_hot
   * - Clamp attenuation, C_CLAMP over all of INP's capacitance
     - clamp: the clamp and the amplifier in closed loop, INP driven at
       100 kHz, the column held
     - 0.99808
     - 0.99825
     - 0.99786
   * - String ratio at gain 4, the tap's step over OUTA's
     - string: the sleeping core, OUTA forced across the step
     - 0.25008
     - 0.25007
     - 0.25008
   * - Loop gain, gain 4 / gain 1
     - loop: AC with a test source between INM and FB
     - 67.8 / 79.8 dB
     - 68.5 / 80.6 dB
     - 60.9 / 72.0 dB
   * - Closed-loop gain, 1 / ratio / (1 + 1 / loop gain), gain 4
     - 
     - 3.99717
     - 3.99741
     - 3.99507
   * - Output match, OUTB over OUTA at low frequency
     - transfer: AC from INP through the clamp
     - 1.00000
     - 1.00000
     - 1.00000
   * - Hold gain, CDS output over the output's step, gain 4
     - hold: the hold pair alone with its ADC loads and shifter drive
     - 1.00111
     - 1.00073
     - 1.00126
   * - Chain gain, gain 4 / gain 1, the product of the above
     - 
     - 3.99393 / 0.99911
     - 3.99333 / 0.99877
     - 3.99153 / 0.99888
   * - FD's capacitance at its reset level
     - FD curve: pixel copies at 23 FD levels, AC at 100 kHz
     - 13.50 fF
     - 14.44 fF
     - 12.57 fF
   * - Capacitance that shares the transferred charge
     - pixel: a dark column and a probe column (0.3 V of FD's fall) on
       the same co-simulated controls
     - 0.109 fF
     - 0.118 fF
     - 0.120 fF
   * - FD's dark step / the column's dark swing
     - pixel at dark
     - 1.38 / 1.29 mV
     - 1.25 / 1.08 mV
     - 1.58 / 1.64 mV
   * - Source follower gain at mid-scale
     - follower: DC sweep of FD
     - 0.825
     - 0.823
     - 0.826
   * - Slew rate, peak current over the hold pair's capacitance
     - slew: the core overdriven, the hold pair loaded
     - 14.5 uA / 1.53 pF
     - 12.0 uA / 1.63 pF
     - 18.1 uA / 1.43 pF
   * - Bias start, EN to half of VBN
     - start-up: the core waking through its shifter
     - 48.2 ns
     - 53.4 ns
     - 45.2 ns

The model against the transistors:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Row
   * - Mid-scale CDS output, model / transistor read
     - 500.000 / 499.221 mV
     - 500.000 / 499.484 mV
     - 500.000 / 499.622 mV
     - model_agreement
   * - Agreement, share of the 1 V full scale
     - 0.0779 %
     - 0.0516 %
     - 0.0378 %
     - at most 0.2 %
   * - Column swing, model / read
     - 125.190 / 125.061 mV
     - 125.209 / 125.139 mV
     - 125.265 / 125.241 mV
     - 
   * - Settling of a 1 V step to 0.1 %, model / step run
     - 0.731 / 0.728 us
     - 0.868 / 0.849 us
     - 0.605 / 0.618 us
     - model_settling, 10 % at most
   * - Wake-up to 0.1 %, model / wake run
     - 0.741 / 0.743 us
     - 0.884 / 0.812 us
     - 0.612 / 0.650 us
     - model_wake, 10 % at most
   * - Gain error predicted, gain 4 / gain 1
     - 0.152 / 0.089 %
     - 0.167 / 0.123 %
     - 0.212 / 0.112 %
     - model_gain_error_g4 and _g1, 1 % at most
   * - Phase margin, gain 1 / gain 4
     - 56.3 / 81.9 deg
     - 57.0 / 82.2 deg
     - 55.0 / 81.4 deg
     - 
   * - CDS noise at gain 4, input-referred
     - 203.7 uV
     - 177.0 uV
     - 237.9 uV
     - 
   * - Reset noise that CDS leaves, at the column
     - 75.7 uV
     - 65.7 uV
     - 87.7 uV
     - 
   * - Conversion gain at the column, mid-scale
     - 9.80 uV/e-
     - 9.12 uV/e-
     - 10.55 uV/e-
     - 
   * - Light for full scale, gain 4 / gain 1
     - 0.523 / 1.059 nA
     - 0.561 / 1.136 nA
     - 0.487 / 0.987 nA
     - 
   * - CDS nonlinearity, gain 1 / gain 4
     - 0.334 / 0.131 %
     - 0.318 / 0.123 %
     - 0.364 / 0.140 %
     - cds_nonlinearity_g1 and _g4
   * - The channel's part of it, gain 1 / gain 4
     - 0.0000 / 0.0008 %
     - 0.0001 / 0.0007 %
     - 0.0006 / 0.0046 %
     - 
   * - Dark level at gain 4
     - 5.1 mV
     - 4.3 mV
     - 6.5 mV
     - 

The small-signal terms are taken halfway through the mid-scale step, where a
slope equals the step's secant to second order, and the string and the hold
pair run across the whole step. The output match is 1 to six digits because
the two outputs are identical without mismatch. The pixel's column swing is
the follower's DC curve between FD's reset level and its signal level, which
lies below the dark read's level by the light's charge on FD's capacitance
curve and the shared capacitance beside it. The shared capacitance is the
charge that TX's channel and the photodiode side keep when TX opens after the
transfer, found from the pixel run's probe column, at about twice the
mid-scale light. Settling and wake-up take the loop's two poles at the step's
final level, OUTB as OUTA times the match, the column's 20 ns input pole and
the step bench's 20 ns edge. The linear step's steepest slope (6.3, 5.5 and
7.3 V/us for the 1 V step) lies below the slew rate (9.5, 7.4 and 12.7 V/us),
so the slew segment is empty at every corner. Wake-up is the bias start plus
the settling of the 0.5 V output from its sleep level. The nonlinearity
takes each light's column swing through the channel's static transfer
(OUTB from a DC sweep of INP through the clamp, with the core, strings and
hold pair loaded, divided onto INP by the clamp's attenuation and taken
through the hold gain), against the least-squares
line of the CDS output over electrons, from dark to full scale at eleven
evenly spaced lights, as a share of that gain's full scale. The dark level
is the dark read's column swing through that transfer.

The design notes (section Model agreement rebuilt from block runs) give what
the agreement reads with each term of the model set to its ideal value in
turn.

Three planted faults judge the model. The clamp capacitor at a tenth of its
area stands a second time against model_gain_error_g1, and a change of the
model's code that leaves the follower out of the pixel term stands against
model_agreement (faults check of run CI). With the floating diffusion
capacitor at a tenth of its area, the model's conversion gain is 27.4 uV/e-
at tt against 9.80 uV/e- (``make model-fd-fault``, ``doc/model_fd_fault.txt``),
and the model still agrees with the faulty channel's read to 0.11 % of full
scale, because it models that pixel. The pixel bench's conversion_gain row
catches that fault.

Supply currents
---------------

.. list-table::
   :header-rows: 1

   * - Supply
     - Awake, mean over a full-scale read
     - Power-down, clock stopped
   * - VDD
     - 134.2 uA at tt (103.9 uA at slow_cold, 181.0 uA at fast_hot)
     - 0.107 nA at tt, 4.58 nA at fast_hot
   * - VCLAMP (delivered)
     - 12.1 uA at tt (9.5 uA, 14.5 uA)
     - 6.3 pA at tt, 0.083 nA into VCLAMP at fast_hot
   * - VDDL
     - about 10.3 uA at tt, of which 10.2 uA is the sequencer
     - 14.4 nA at tt, 690.8 nA at fast_hot

The awake figures come from the read bench and the power-down figures from
the powerdown bench, both with the extracted core (run CI). The VDDL current
of a read has two parts. The control buffers and level
shifters draw 0.055 uA (read bench, tt), where the sequencer runs in
d_cosim and draws nothing. The sequencer itself, as kit transistors with a
20 MHz clock, draws 10.2 uA at tt (sequencer current bench, run
sequencer-current). With the clock left running in power-down the channel
draws 1.02 uA at tt, because the synchroniser still sees the clock, so the
power-down figure holds only with the clock stopped (powerdown bench with the
clock running, schematic, a development run after commit 599c82a).

Corners and crossings
---------------------

Before the corners were closed, each block's shortest bench ran once at the
crossings of the specification's ranges (ss at 3.0 V and 85 C, ff at 3.6 V
and -20 C, ff at 3.0 V and 85 C, tt with wcs and with bcs passives, and the
level shifter's VDD 3.6 V and VDDL 1.08 V at -20 C in ss, sf and fs). Every
row held at every crossing. The table gives each figure's worst crossing
(run crossings, extracted core). After the core was redrawn as a strip,
the benches that simulate it (wake, step, gain, loop, startup, overload,
powerdown, read, first_read and sequencing) and the level shifter's crossing
at VDD 3.6 V and VDDL 1.08 V ran again (the record under doc/). The pixel and
long_sleep benches, which run the pixel and column source alone, come from
the record of commit 3f1e20a, and the level shifter's delay at ss, 3.0 V and
85 C from that of commit 66a9d93, which git keeps, because neither block has
changed since.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at the crossings
     - Where
   * - Wake-up, gain 4
     - 0.900 us
     - ss, 3.0 V, 85 C
   * - Settling of a 1 V step, gain 4
     - 0.893 us
     - ss, 3.0 V, 85 C
   * - Gain error, gain 1 / gain 4
     - 0.173 / 0.282 %
     - ff, 3.0 V, 85 C
   * - Phase margin, gain 1 / gain 4
     - 53.6 / 80.7 deg
     - ff, 3.0 V, 85 C
   * - Bias start-up
     - 0.540 us
     - ss, 3.0 V, 85 C
   * - Level shifter delay
     - 5.25 ns
     - ss, 3.0 V, 85 C
   * - Level shifter delay, VDD 3.6 V, VDDL 1.08 V, -20 C
     - 3.40 / 3.07 / 2.87 ns
     - ss / sf / fs
   * - Pixel's linear column swing, one fitted line
     - 0.520 V
     - ss, 3.0 V, 85 C
   * - Dark level at gain 4
     - 1.55 mV
     - ff, 3.6 V, -20 C
   * - Conversion gain at the column
     - 8.79 to 10.44 uV/e-
     - ss, 3.0 V, 85 C to ff, 3.6 V, -20 C
   * - First read after 1 ms of power-down, gain 4 / gain 1
     - 0.0002 / 0.0005 %
     - ff, 3.0 V, 85 C
   * - Overload CDS output, gain 4 / gain 1
     - 1549 / 654 mV
     - ss, 3.0 V, 85 C
   * - Power-down current, clock stopped
     - 0.694 uA
     - ff, 3.0 V, 85 C
   * - Full read, CDS error
     - 0.287 %
     - ff, 3.0 V, 85 C
   * - First read at 10 % light, gain 1, CDS error
     - 0.290 %
     - ss, 3.0 V, 85 C
   * - Read after VCLAMP came up first, CDS error
     - 0.287 %
     - ff, 3.0 V, 85 C

Three of these worst cases are rows on locked corners: wake-up and settling
at slow_cold with 85 C, and the gain-1 phase margin at fast_hot with 3.0 V.
The pixel's linear swing against one fitted line is 0.520 V at ss, 3.0 V and
85 C, above the narrowest locked corner, tt (0.511 V). The level shifter's
crossing at VDD 3.6 V and VDDL 1.08 V ran again with the amplifier's benches
and gave the same delays.

Mismatch and column offset
--------------------------

The mismatch bench draws the kit's mismatch for 30 fixed seeds and reads the
gain at gain 4 from two column steps, with the extracted core. The output NMOS pair of the amplifier
dominates the spread.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (run CI)
     - slow_cold (run mismatch-cold)
   * - Gain at gain 4, sigma/mean
     - 0.0041
     - 0.00471
   * - Dark CDS output (column offset), mean
     - 0.019 mV
     - 0.019 mV
   * - Dark CDS output, sigma
     - 0.016 mV
     - 0.023 mV
   * - Dark CDS output, range
     - -0.018 to 0.050 mV
     - -0.025 to 0.064 mV

The column offset stays below 0.1 mV because the amplifier's own offset
reaches both hold capacitors alike and cancels in the difference. The
gain's spread at slow_cold, 0.00471, leaves 6 % of margin to the 0.005 that
the row holds at tt.

Noise
-----

The contributors below are referred to the input at gain 4 after the CDS
weighting, at tt (noise split bench on the schematic, run noise-split, which
names devices as the schematic does). Each bench refers by the gain that it
measures from COL to HOLD_S, 3.989 here. They add in power to the total.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 27 C (uV)
     - 85 C (uV)
   * - Source follower and select (pixel)
     - 46.5
     - 51.1
   * - Reset device (pixel, off)
     - 0.6
     - 2.0
   * - Column source
     - 32.3
     - 35.9
   * - Column bias devices in the core
     - 87.2
     - 96.9
   * - Amplifier reference
     - 99.4
     - 112.2
   * - Input pairs
     - 39.2
     - 43.4
   * - Input tails and their resistors
     - 67.2
     - 72.8
   * - Folded-stage sources
     - 109.9
     - 120.7
   * - Output stage, A and B, with the output cascode's bias
     - 68.4
     - 74.4
   * - Loop and replica strings
     - 36.5
     - 39.5
   * - Hold, clamp and tap switches
     - 16.4
     - 19.2
   * - Bench resistors
     - 1.1
     - 1.2
   * - Others
     - 6.4
     - 7.0
   * - Total
     - 212.5
     - 234.8

The total on the schematic is 212.5 uV at 27 C, against 210.8 uV from the
noise bench on the extracted core (run CI). The column's current noise, from
the column source and the core's bias devices, reaches the column through
the follower, whose gate follows its source while FD floats.

The bench holds RST low, as a read does, and FD on a 1e12 H inductor at its
dark level, so that FD floats in the CDS band and the follower's gate follows
its source, and the reset device adds only its off-state noise.

Read noise with the pixel's reset noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise row is the ``.noise`` estimate of the channel, which cannot hold
sampled noise. The pixel adds reset noise that the CDS cannot cancel. The
pinned photodiode leaves none of its own, because the reset and the transfer
empty it, and FD's kT/C from RST is in both samples. What remains is the
kT/C of the small capacitance on TX's photodiode side (its junction and
overlap, C_PHOTO) when TX cuts off at the photodiode reset, which the
transfer moves into FD after the reset sample, and the split when TX cuts
off after the transfer. With C_FD FD's capacitance, its variance at FD is

    2 kT C_PHOTO / (C_FD (C_FD + C_PHOTO))

The project row read_noise_g4 makes the whole figure in one bench: the noise
bench measures C_FD, C_PHOTO and the follower's gain by an AC run of a copy
of the pixel in the same deck, with TX off and both nodes at FD's dark level,
refers the reset noise to the column, and adds it in power to the ``.noise``
estimate. It voids the figure unless C_FD lies between 2 and 100 fF, C_PHOTO
between 0 and 100 fF and the follower's gain between 0.5 and 1. The table
gives both parts at the column, in uV and in electrons at the corner's
conversion gain (noise bench with the extracted core, run CI at tt and run noise-corners for the
slow and fast processes, which the row's temperatures set).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - tt, 85 C
     - ss 3.0 V, 27 C / 85 C
     - ff 3.6 V, 27 C / 85 C
   * - Channel noise, .noise estimate, at the column
     - 210.8 uV (22.0 e-)
     - 232.9 uV
     - 200.5 / 221.5 uV
     - 220.6 / 243.8 uV
   * - Reset noise that CDS leaves, at the column
     - 75.9 uV (7.9 e-)
     - 82.4 uV
     - 71.3 / 77.4 uV
     - 81.1 / 88.1 uV
   * - Read noise, both in power (row read_noise_g4, at most 400 uV)
     - 224.0 uV (23.4 e-)
     - 247.0 uV
     - 212.8 / 234.6 uV
     - 235.0 / 259.3 uV

At gain 4 the read noise is 0.09 % of the 250 mV full-scale column swing at
tt, and gain 1's full scale holds about 52,000 electrons at 9.6 uV/e-, a
dynamic range of about 67 dB.

With the capacitor photodiode that the pixel had before, the same formula
with the photodiode's 20 fF in place of C_PHOTO gave 505 uV at the column,
and the read noise was 548 uV at tt (model with the extracted core, CI run on
commit d5b78a1). A scratch copy with that capacitor put back into the
``photodiode`` subcircuit makes the row read 543.9 and 591.8 uV at 27 and
85 C (design notes).

Linearity and photon transfer
-----------------------------

The model's light sweep gives the CDS output against the signal charge at both
gains, at eleven lights from dark to each gain's full scale (run model-plots
at tt, script ``model/plots.py``). The nonlinearity against the least-squares
line is 0.334 % of the 0.5 V full scale at gain 1 and 0.131 % of 1 V at
gain 4 at tt, and at most 0.364 and 0.140 % over the three corners, both at
fast_hot (run CI), so the stretch row of 0.5 % is met. Against the line
through dark and full scale the figures are 0.50 to 0.57 % at gain 1 and 0.20
to 0.23 % at gain 4 (run CI). The curve bows slightly downwards at the bright end, from
the follower's body effect and FD's junctions, which now hold the whole signal
charge, and the channel from the column to the hold pair adds at most
0.005 %.

The photon-transfer curve is drawn at the sweep's simulated lights. Its floor
is the channel's read noise from ``.noise`` and the reset noise that the
pinned photodiode leaves (section Noise), 217 uV or 22 electrons at tt (model
with the extracted core, run model-plots), and
the photodiode's shot noise adds to it through each gain's conversion gain.

.. image:: linearity.png
   :alt: CDS output and its deviation from a straight line at gains 1 and 4

.. image:: ptc.png
   :alt: Photon-transfer curve

Waveforms
---------

The read below starts at the release of PD at 1 us. The sequencer restarts
at cycle 100, opens SHR and SHS on its first edge and wakes the channel at
cycle 0, about 6.1 us. OUTB swings to about 2.9 V while the amplifier wakes,
with both hold switches open, and returns before SHR closes. The plots come
from the read, wake and step benches at tt with the extracted core (run
plots, script ``scripts/plot_waveforms.py``).

.. image:: read_waveform.png
   :alt: Read at full-scale light and gain 4

.. image:: wake_up.png
   :alt: Wake-up at gain 4 with a mid-scale input

.. image:: step_response.png
   :alt: Settling of a 1 V output step at gain 4

Sequencer
---------

The read sequencer synthesises to 90 sg13g2 cells, among them 18 flip-flops
and one clock gate (Yosys statistics of the build in run CI). Its testbench runs the RTL and the synthesised netlist
side by side in Icarus and checks every output twice in every cycle against a
reference written from the read sequence above. It asserts PD in every cycle of a period,
between clock edges as well, releases it after 0, 1 or 3 edges, changes GAIN
during reads and stops the clock while PD is high, and it checks that no
gated clock edge reaches the counter in power-down. The reset test starts the
netlist with every flip-flop unknown and counts unknown outputs after PD.
The stock OpenROAD flow takes the sequencer to a routed layout of 140 by
140 um, which is timed at the slow and fast corners with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Check
     - Result (run CI)
   * - Testbench, failed checks
     - 0
   * - Reset test, unknown outputs
     - 0
   * - Setup slack, slow / fast corner
     - 38.39 / 39.18 ns
   * - Hold slack, slow / fast corner
     - 0.379 / 0.124 ns
   * - Routing DRC, antenna, unrouted and open nets
     - 0, 0, 0 and 0

Layout
------

The amplifier core is drawn in Magic as a strip for a column-parallel array,
48.00 um wide and 279.14 um tall (13,399 um2), from two sub-cells that
``layout/oma_core.tcl`` stacks (run coupling).

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Width
     - Height
   * - oma_output (top)
     - tap switches, VCLAMP bar, string array, output sinks, cascodes and
       PMOS outputs
     - 48.00 um
     - 127.64 um
   * - oma_input (bottom)
     - bias, input pairs, folded stage, class-AB control, Miller
       capacitors over the bias rows
     - 48.00 um
     - 149.50 um

Each string unit is two halves on mirror columns of one 18-column array with
a dummy column at each end, so every unit of both strings has its centroid at
the array's centre and both gain ratios are common-centroid. The output sinks
and the PMOS outputs are each one finger strip D AA BB BB AA D, and the
cascodes are six 2-finger units D A B B A D, with A and B on one centroid in
every group. The input pairs are placed BAAB about one axis. The output side
(OUTB, RN1 to RN3) and the loop side (OUTA, FB, LN1 to LN3, INM) keep to
their own tracks with VSS or VCLAMP tracks between them, so the extracted
coupling from OUTB and RN1 to FB, LN1 and INM is 0.48 fF, and OUTA to OUTB
is 0.34 fF (run coupling). VCLAMP is a 3 um Metal3 bar across the strip, and
the return from each string's VCLAMP head to the bar's end is at most
1.92 ohm with the kit's typical sheet and via resistances and 3.12 ohm with
its high ones, computed from the drawn geometry by the layout build (run
coupling). In run
CI the core has no DRC error in the kit's deck and matches its schematic in
LVS (105 devices, ``signoff/core.toml``). The plot shows the strip turned on
its side, its bottom edge at the left, and is drawn by
``layout/oma_core_image.py`` (run plots).

.. image:: oma_core_layout.png
   :alt: Layout of oma_core, turned on its side

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - CI
     - ``.ci/run`` (``make test``) in a fresh clone under a path with capitals with an empty HOME, 21 min 59 s alone on 8 cores
     - e36cea2
   * - ci-load
     - three ``.ci/run`` at once in fresh clones with empty HOMEs, one under a path with capitals, 50 to 51 min each, all SIGNOFF PASS; the model bench took 5.4 to 6.3 min a corner
     - 83ac601
   * - crossings
     - ``make crossings JOBS=3`` with CROSSING_BENCHES set to the wake, step, gain, loop, startup, overload, powerdown, read, first_read and sequencing benches after the core was redrawn; the pixel and long_sleep benches from the same target after the photodiode became pinned, and the level shifter's from the whole ``make crossings``
     - e36cea2, 3f1e20a, 66a9d93
   * - light-sweep
     - ``make light-sweep JOBS=3``
     - e36cea2
   * - noise-corners
     - ``signoff sim signoff/channel.toml noise --corner slow_cold,fast_hot``, which the read noise row's temperatures run at 27 and 85 C
     - e36cea2
   * - vclamp-dip
     - ``make vclamp-dip``
     - 3f1e20a
   * - mismatch-cold
     - ``make mismatch-cold``
     - e36cea2
   * - noise-split
     - ``make noise-split``
     - 865ea0f
   * - sequencer-current
     - ``make sequencer-current``
     - f49e260
   * - vclamp-array
     - ``make vclamp-array`` (``doc/vclamp_array.txt``)
     - 8acfafd
   * - coupling
     - ``make coupling`` (``doc/coupling.txt``): the layout build's figures and the extracted coupling of the drawn core
     - e36cea2
   * - plots
     - ``make plots``
     - e36cea2
   * - model-plots
     - ``make ptc linearity``
     - 9c6f187
   * - pixel-attempts
     - ``signoff sim signoff/channel.toml first_read --corner tt`` at five lights on scratch copies with a changed pixel, kept as the pixel attempts record in doc/
     - d615833
   * - pixel-reset
     - ``signoff sim signoff/channel.toml pixel supply_step --corner slow_cold,fast_hot`` on scratch copies without the slow row edges, and the pixel, long_sleep and supply_step benches on a scratch copy with the former soft reset (design notes, section Pixel reset kept a history)
     - 2b2a6ea
   * - pixel-noise
     - the pixel, long_sleep, supply_step and noise benches at tt, slow_cold and fast_hot, and the read bench at tt, on scratch copies with FD enlarged or TX held high through the signal sample (design notes, section Read noise over the limit once the reset noise was counted)
     - ec8cbb5
