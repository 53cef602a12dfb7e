regent-column readout channel
=============================

regent-column is a duty-cycled column readout channel for a CMOS image sensor
on IHP SG13G2. It reads one pixel column. A 4T pixel drives a 2 pF column
line, a 4 pF cap_cmim clamp stores the reset level, and an operational
mirrored amplifier (OMA) amplifies the change by 1 or 4. The OMA has two
identical current outputs. Output A closes the loop through an rppd string of
four 12.5 kohm units that returns to VCLAMP, and output B drives a matched
replica string whose top node (OUTB) is sampled, so the kickback of the
sample-and-hold lands outside the loop. Two hold capacitors of 1 pF keep the
reset and signal levels (HOLD_R, HOLD_S) for the column ADC. A read sequencer
in sg13g2 standard cells wakes the analog part for each read, takes one
correlated double sampling (CDS) pair at gain 1 or 4 and puts the channel
back to sleep. The CDS output is HOLD_R - HOLD_S. Full scale is 0.5 V at
gain 1 and 1 V at gain 4, which is 250 mV of column swing at gain 4.

.. code-block:: text

                   VDD 3.3 V                                     VCLAMP 1.8 V
                      |                                                |
   PHOTO --[pixel_4t]-+-- COL ---+--||------ INP ----+-------+   +-----+--------+
    photodiode  RST TX SEL  2 pF |  C_CLAMP 4 pF     |       |   |              |
                            wire |            [input_clamp]  |   loop string    replica string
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
   * - VCLAMP, clamp reference and string return
     - 1.8 V from a source of 5 ohm or less
   * - Temperature
     - -20 to 85 C
   * - CLK
     - 20 MHz, VDDL levels, may stop while PD is high
   * - Load on HOLD_R and HOLD_S
     - 0.5 pF each (the column ADC)
   * - Column line
     - 2 pF of wire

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
     - power-down, high is off, asynchronous
   * - GAIN
     - input
     - VDDL
     - 0 for gain 1, 1 for gain 4, taken at each wake
   * - VCLAMP
     - input
     - 1.8 V
     - clamp reference and string return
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
     - TX is high, the photodiode charge moves to the floating diffusion
   * - 59 to 98
     - SHS is high, HOLD_S samples the signal level
   * - 99
     - VALID rises, RST rises
   * - 100 to 110
     - TX is high and resets the photodiode
   * - 112
     - EN and SEL fall and CLAMP rises, the channel sleeps

PD puts the sequencer into power-down at once, without a clock edge. RST and
TX are then high, so the photodiode is held in reset, and SHR and SHS are
high as well, so the hold pair tracks OUTB, which the replica string holds at
VCLAMP while the amplifier is off. The release of PD passes a two-stage
synchroniser, and the sequencer then starts at cycle 100 and opens SHR and SHS
on its first edge (cycle 101). The first read therefore has a full
integration, and VALID stays low until a complete read. Only the synchroniser
sees the clock in power-down, because a latch-based clock gate
(sg13g2_lgcp_1) opens on the release.

G4 keeps the gain taken at the last wake between reads and is 0 in
power-down. A change of GAIN during a read has no effect until the next wake.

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
     - 0.873 us
     - slow_cold
     - extracted core
     - CI
   * - Wake-up, ss at 3.0 V and 85 C
     - at most 2 us
     - 0.963 us
     - slow_cold, 85 C
     - extracted core
     - CI
   * - Settling of a 1 V output step to 0.1 %, gain 4
     - at most 1.5 us
     - 0.840 us
     - slow_cold
     - extracted core
     - CI
   * - Settling, ss at 3.0 V and 85 C
     - at most 1.5 us
     - 0.886 us
     - slow_cold, 85 C
     - extracted core
     - CI
   * - Gain error, gain 1
     - at most 1 %
     - 0.217 %
     - fast_hot
     - extracted core
     - CI
   * - Gain error, gain 4
     - at most 1 %
     - 0.344 %
     - fast_hot
     - extracted core
     - CI
   * - Gain mismatch at gain 4, sigma/mean of 30 seeded samples
     - at most 0.005
     - 0.0040
     - tt
     - extracted core
     - CI
   * - CDS noise at gain 4, input-referred, estimate from .noise
     - at most 400 uV
     - 258.7 uV (236.1 uV at 27 C)
     - tt, 85 C
     - extracted core
     - CI
   * - Mean VDD current over a full-scale read
     - at most 300 uA
     - 130.2 uA
     - tt
     - extracted core
     - CI
   * - Power-down current, both supplies, clock stopped
     - at most 1 uA
     - 0.696 uA
     - fast_hot
     - extracted core
     - CI
   * - Full read at full-scale light, gain 4, CDS error
     - at most 1 %
     - 0.278 %
     - tt
     - extracted core
     - CI
   * - Full read at every corner, CDS error
     - at most 1 %
     - 0.339 %
     - fast_hot
     - extracted core
     - CI
   * - Phase margin, gain 1 / gain 4
     - at least 50 deg
     - 55.6 / 81.0 deg
     - fast_hot
     - extracted core
     - CI
   * - Phase margin at gain 1, ff at 3.0 V and 85 C
     - at least 50 deg
     - 54.9 deg
     - fast_hot, 3.0 V
     - extracted core
     - CI
   * - Bias start-up to 1 % (EN release and 100 us supply ramp)
     - at most 1 us
     - 0.502 us
     - slow_cold
     - extracted core
     - CI
   * - Model against transistors, settled mid-scale CDS output
     - at most 0.2 % of full scale
     - 0.036 %
     - slow_cold
     - model and extracted core
     - CI
   * - CDS nonlinearity at gain 1 (stretch)
     - at most 0.5 % of 0.5 V
     - 8.49 %, not met
     - tt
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
   * - Pixel swing on 2 pF of column line
     - at least 0.5 V
     - 1.031 V
     - slow_cold
     - schematic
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
     - 1761 / 1051 mV
     - fast_hot / slow_cold
     - extracted core
     - CI
   * - Output sink over its Vdsat at full scale, gain 4
     - at least 50 mV
     - 106.8 mV
     - slow_cold
     - extracted core
     - CI
   * - Output cascode over its Vdsat at full scale, gain 4
     - at least 50 mV
     - 81.2 mV
     - fast_hot
     - extracted core
     - CI
   * - Anti-eclipse clamp loop, phase margin when engaged
     - at least 50 deg
     - 59.8 deg
     - slow_cold
     - schematic
     - CI
   * - First read after power-down, 10 % of full-scale light, gain 1, CDS error
     - at most 1 %
     - 0.321 %
     - slow_cold
     - extracted core
     - CI
   * - First read after VCLAMP was up 10 us before VDD, CDS error
     - at most 1 %
     - 0.339 %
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
     - 1.096 us
     - slow_cold
     - extracted core
     - CI
   * - Read bench run time, one thread
     - at most 5 min
     - 96 s
     - fast_hot
     - extracted core
     - CI

The full read uses the light that gives 250 mV on COL at tt
(iphoto = 0.512 nA on 20 fF). The same light gives 249.1, 200.7 and 277.0 mV
on COL at tt, slow_cold and fast_hot (read bench, extracted core, run CI). The noise figure is an estimate from ``.noise``
with the 4 sin^2(pi f T) weighting of the CDS, because ngspice has no
periodic noise analysis. Its bench keeps RST high so that the floating
diffusion has an operating point, which a read does not do, so the figure is
an upper bound.

CDS error against light
-----------------------

The CDS error of a read, against the gain times the column swing, depends
little on the light. The table gives it at 10, 50 and 100 % of the light that
gives full scale at gain 4 (0.512 nA), at both gains, for the first complete
read after power-down release (read bench at gain 4 and first_read bench at
gain 1, run light-sweep, extracted core).

.. list-table::
   :header-rows: 1

   * - Light
     - Gain 4, tt
     - slow_cold
     - fast_hot
     - Gain 1, tt
     - slow_cold
     - fast_hot
   * - 10 %
     - 0.259 %
     - 0.309 %
     - 0.332 %
     - 0.204 %
     - 0.321 %
     - 0.216 %
   * - 50 %
     - 0.262 %
     - 0.266 %
     - 0.332 %
     - 0.199 %
     - 0.265 %
     - 0.219 %
   * - 100 %
     - 0.278 %
     - 0.268 %
     - 0.339 %
     - 0.195 %
     - 0.240 %
     - 0.217 %

Channel model
-------------

The Python model in ``model/`` composes the channel from block runs that it
makes at each corner. A pixel run with the read's own controls and light gives
the column swing and the conversion gain, a DC run of the source follower
gives its transfer, and eight copies of the pixel replay the same controls
for the light sweep. The chain gain is the clamp attenuation times the
closed-loop gain (the string ratio with the loop gain), the match of output B
to output A and the gain of the hold pair. AC runs of the loop give its gain
and poles, from which the model computes settling, and wake-up adds the bias
start-up time. The CDS noise integrates the pixel's and the amplifier's noise
densities through the chain with the 4 sin^2(pi f T) weighting. The model's
settled mid-scale CDS output (gain 4, half the gain-4 full-scale light) is
compared with one transistor read at the same corner, which is the
model_agreement row. The table gives the model's figures and, beside them,
the bench that measures the same figure on the transistors with the
extracted core (run CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (transistors)
     - slow_cold
     - fast_hot
     - Bench
   * - Mid-scale CDS output, model / transistor read
     - 514.12 / 514.29 mV
     - 452.49 / 452.85 mV
     - 585.66 / 585.80 mV
     - read
   * - Agreement, share of the 1 V full scale
     - 0.017 %
     - 0.036 %
     - 0.014 %
     - 
   * - Gain error, gain 4
     - 0.262 % (0.286 %)
     - 0.268 % (0.265 %)
     - 0.359 % (0.344 %)
     - gain
   * - Gain error, gain 1
     - 0.193 % (0.187 %)
     - 0.236 % (0.187 %)
     - 0.222 % (0.217 %)
     - gain
   * - Phase margin, gain 1 / gain 4
     - 56.3 / 81.3 deg (56.6 / 81.3)
     - 56.7 / 81.5 deg (56.9 / 81.5)
     - 55.3 / 81.1 deg (55.6 / 81.0)
     - loop
   * - Settling of a 1 V step to 0.1 %
     - 0.556 us (0.721 us)
     - 0.625 us (0.840 us)
     - 0.475 us (0.612 us)
     - step
   * - Wake-up to 0.1 %
     - 0.872 us (0.772 us)
     - 0.935 us (0.873 us)
     - 0.802 us (0.679 us)
     - wake
   * - CDS noise at gain 4, input-referred
     - 220.4 uV
     - 190.5 uV
     - 259.4 uV
     - noise (tt only)
   * - Conversion gain at the column / at FD
     - 10.21 / 12.17 uV/e-
     - 8.99 / 10.80 uV/e-
     - 11.64 / 14.00 uV/e-
     - 
   * - Source follower gain
     - 0.837
     - 0.831
     - 0.828
     - 
   * - CDS nonlinearity, gain 1 / gain 4
     - 8.49 / 2.36 %
     - 6.93 / 3.20 %
     - 3.90 / 2.11 %
     - 

The model settles faster than the step bench, because its loop is linear and
does not slew. Its noise leaves out the reset device, which the noise bench
has because it keeps RST high. Without the 95.4 uV of that device in the
noise split, the bench's 236.1 uV at tt becomes about 216 uV. The second planted circuit fault (the floating diffusion
capacitor at a tenth of its area) raises the model's conversion gain from
10.21 to 18.81 uV per electron (model bench at tt on a patched copy of the
tree, a development run that was not kept as a record), and the read_corners
row catches it in the faults check of run CI.

Supply currents
---------------

.. list-table::
   :header-rows: 1

   * - Supply
     - Awake, mean over a full-scale read
     - Power-down, clock stopped
   * - VDD
     - 130.2 uA at tt (100.6 uA at slow_cold, 176.0 uA at fast_hot)
     - 0.32 nA at tt, 4.8 nA at fast_hot
   * - VCLAMP (delivered)
     - 14.6 uA at tt (9.3 uA, 18.9 uA)
     - 0.2 pA at tt, 0.25 nA at fast_hot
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
row held at every crossing. The table gives each figure's worst crossing (run
crossings, extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst at the crossings
     - Where
   * - Wake-up, gain 4
     - 0.963 us
     - ss, 3.0 V, 85 C
   * - Settling of a 1 V step, gain 4
     - 0.886 us
     - ss, 3.0 V, 85 C
   * - Gain error, gain 1 / gain 4
     - 0.238 / 0.347 %
     - ff, 3.0 V, 85 C
   * - Phase margin, gain 1 / gain 4
     - 54.6 / 80.7 deg
     - ff, 3.0 V, -20 C
   * - Bias start-up
     - 0.560 us
     - ss, 3.0 V, 85 C
   * - Pixel swing
     - 1.023 V
     - ss, 3.0 V, 85 C
   * - Level shifter delay
     - 5.25 ns
     - ss, 3.0 V, 85 C
   * - Level shifter delay, VDD 3.6 V, VDDL 1.08 V, -20 C
     - 3.40 / 3.07 / 2.87 ns
     - ss / sf / fs
   * - Overload CDS output, gain 4 / gain 1
     - 1752 / 1030 mV
     - ss, 3.0 V, 85 C
   * - Power-down current, clock stopped
     - 0.694 uA
     - ff, 3.0 V, 85 C
   * - Full read, CDS error
     - 0.352 %
     - ff, 3.0 V, 85 C
   * - First read at 10 % light, gain 1, CDS error
     - 0.313 %
     - ss, 3.0 V, 85 C
   * - Read after VCLAMP came up first, CDS error
     - 0.352 %
     - ff, 3.0 V, 85 C

Three of these worst cases are rows on locked corners: wake-up and settling
at slow_cold with 85 C, and the gain-1 phase margin at fast_hot with 3.0 V.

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
     - 0.0040
     - 0.00458
   * - Dark CDS output (column offset), mean
     - 0.028 mV
     - 0.026 mV
   * - Dark CDS output, sigma
     - 0.023 mV
     - 0.024 mV
   * - Dark CDS output, range
     - -0.029 to 0.076 mV
     - -0.026 to 0.062 mV

The column offset stays below 0.1 mV because the amplifier's own offset
reaches both hold capacitors alike and cancels in the difference.

Noise
-----

The contributors below are referred to the input at gain 4 after the CDS
weighting, at tt (noise split bench on the schematic, run noise-split, which
names devices as the schematic does). They add in power to the total.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 27 C (uV)
     - 85 C (uV)
   * - Source follower and select (pixel)
     - 47.8
     - 52.4
   * - Reset device (pixel, bench only)
     - 95.4
     - 96.9
   * - Column source
     - 33.6
     - 37.7
   * - Column bias devices in the core
     - 92.5
     - 103.6
   * - Amplifier reference
     - 105.0
     - 119.6
   * - Input pairs
     - 39.1
     - 43.2
   * - Input tails and their resistors
     - 66.9
     - 72.5
   * - Folded-stage sources
     - 109.5
     - 120.2
   * - Output stage, A and B
     - 68.6
     - 74.6
   * - Loop and replica strings
     - 36.4
     - 39.4
   * - Hold, clamp and tap switches
     - 16.3
     - 19.1
   * - Bench resistors
     - 1.1
     - 1.2
   * - Others
     - 7.3
     - 12.6
   * - Total
     - 237.6
     - 260.4

The total on the schematic is 237.6 uV at 27 C, against 236.1 uV from the
noise bench on the extracted core (run CI).

The reset device's share comes from the bench's RST, which is high, and a
read does not have it.

Linearity and photon transfer
-----------------------------

The model's light sweep gives the CDS output against the signal charge at both
gains (run model-plots at tt, script ``model/plots.py``). Up to the gain-4
full-scale charge of about 25,000 electrons the nonlinearity at gain 4 is
2.36 % of its 1 V full scale, most of it at low light. Above that charge the photodiode
no longer empties into the floating diffusion but shares charge with it, so
the conversion gain roughly halves, and 0.5 V at gain 1 takes about 3.2 times
the gain-4 full-scale light. The nonlinearity at gain 1 is therefore 8.49 % of
the 0.5 V full scale at tt, and the stretch row of 0.5 % is not met. Three
changes of the pixel (a PMOS reset, a drain-side PMOS select and a wider TX)
brought it to 2.0 % at best on the transistors, with the extracted core (run
pixel-attempts), and were not adopted. At zero light the column still moves by
25.2 mV between the two samples at tt (the model's pixel run on the
transistors, runs CI and model-plots), so the CDS output has a dark level of
about 25 mV at gain 1 and 101 mV at gain 4, which is common to every column.
Its cause was not traced.

The photon-transfer curve adds the photodiode's shot noise, through the
local conversion gain of the light sweep, to the model's read noise. The shot
noise equals the read noise of 220 uV at about 7 mV of column signal.

.. image:: linearity.png
   :alt: CDS output and its deviation from a straight line at gains 1 and 4

.. image:: ptc.png
   :alt: Photon-transfer curve

Waveforms
---------

The read below starts at the release of PD at 1 us. The sequencer restarts
at cycle 100, opens SHR and SHS on its first edge and wakes the channel at
cycle 0, about 6.1 us. OUTB swings to about 3.1 V while the amplifier wakes,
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

The amplifier core is drawn in Magic by ``layout/oma_core.tcl`` and
``layout/oma_input.tcl`` and measures 245 by 198 um as drawn. The output stage's A and
B devices are interleaved ABBA with their cascodes alike, the two strings
alternate unit by unit between a dummy at each end, and both input pairs are
placed BAAB about one axis. In run CI the core has no DRC error in the kit's
deck and matches its schematic in LVS (90 devices, ``signoff/core.toml``). The plot is
drawn by ``layout/oma_core_image.py`` (run plots).

.. image:: oma_core_layout.png
   :alt: Layout of oma_core

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Commit
   * - CI
     - ``.ci/run`` (``make test``) in a fresh clone with an empty HOME, 13 min on 8 cores, repeated on commit ea9e41f with the same table
     - f49165f
   * - crossings
     - ``make crossings``
     - 66a9d93
   * - light-sweep
     - ``make light-sweep``
     - 66a9d93
   * - mismatch-cold
     - ``make mismatch-cold``
     - 66a9d93
   * - noise-split
     - ``make noise-split``
     - 84aacf9
   * - sequencer-current
     - ``make sequencer-current``
     - f49e260
   * - plots
     - ``make plots``
     - 84aacf9
   * - model-plots
     - ``make ptc linearity``
     - 84aacf9
   * - pixel-attempts
     - ``signoff sim signoff/channel.toml first_read --corner tt`` at five lights on scratch copies with a changed pixel, kept as the pixel attempts record in doc/
     - d615833
