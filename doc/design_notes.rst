Design notes
============

Each note records a failure met while the first-cut channel was built, with
its cause and the fix that the design now carries. Every figure comes from
the schematic. Unless a note says otherwise, it comes from a
``signoff sim signoff/channel.toml BENCH --corner CORNER`` run of the named
bench during development. Figures marked as scratch runs come from
development decks of a single block, which are not part of the project.

Amplifier reference ran at 47 uA
--------------------------------

The beta multiplier first had about 7.8 kohm of rppd and ran in strong
inversion, where its current goes as 1/R^2, so it settled at 47 uA instead
of 5 uA. RREF is now rppd 1 um by 110 um (about 28.5 kohm), which gives
4.9 uA at tt (scratch runs of the amplifier).

Amplifier loop gain was 53 dB at gain 4
---------------------------------------

The folded current sources, the NMOS mirror and the output NMOS had only 0.18
to 0.24 V across them and sat near triode. The cascode bias diodes were
resized (MB7 to 1/3 um, MB9 to 2/2 um), which gives 0.3 to 0.4 V of headroom
and raised the loop gain at gain 4 to about 62 dB at 1 kHz (loop bench, tt,
first cut).

Floating diffusion driven above VDD
-----------------------------------

When SEL connected the source follower to a discharged column with RST high,
the follower's gate-source capacitance lifted FD to 4.1 V at tt, and the NMOS
reset device cannot pull it back down. A 9.8 fF cap_cmim on FD keeps it at
2.73 V, at the cost of conversion gain (scratch runs of the pixel and
column source).

Anti-eclipse clamp fought the reset sample
------------------------------------------

Three faults were met in column_source. The mirror that samples the reset
level kept charging the clamp gate after RST fell and pulled COL up by
170 mV. A PMOS now pulls the mirror gate to VDD when RST is low. A plain
source-follower clamp, limited by the subthreshold slope, left an 8.7 mV dark
offset at release and clamped 0.19 to 0.22 V deep. It was replaced by a
common-gate comparator that drives a PMOS clamp. A source-side NMOS sampling
switch let the reference device drain the clamp gate by 0.1 V after RST fell.
The switch is now a gate-side PMOS with a 38 fF cap_cmim hold capacitor, and
the clamp holds an overexposed pixel 0.105 to 0.110 V below its reset level
at every corner (scratch runs of the pixel, column source and clamp).

Level shifter powered up with both outputs low
----------------------------------------------

With VDDL at 0 neither pull-down conducts, so both PMOS loads charged their
latch nodes and switched off, and the 2:1 PMOS sizing alone did not decide the
state. The keeper MNK pulls latch_b low once latch_a rises, and it is off in
the active state. The shifter bench's power-up case now ends with OUT low at
every corner.

Operating points without a DC path
----------------------------------

Benches that start with both hold switches open (gain, step, wake, mismatch)
found no operating point, because the hold capacitors reach DC only through
the leakage of off switches, which the solver could not resolve. It blamed
the string nodes instead. These benches now start the hold nodes at VCLAMP
with ``.ic``. The read and overload benches also start with INP floating
before the sequencer's first event. They set ``rshunt`` to 1 Tohm, which
moves no figure by more than a few pA, and still failed at fast_hot once the
light was switched on with a ramp. They now ramp VDD, VDDL and VCLAMP together
from 0 over 0.5 us and release PD at 1 us. The noise bench sets ``rshunt``
for HOLD_R, and the powerdown bench ramps its supplies in the same way.

Sequencer model lost on a reset
-------------------------------

The first overload bench ran gain 4 and gain 1 as two transients with
``alterparam`` and ``reset``. After the reset, d_cosim reconnected to Icarus
with no ports (3/0 inputs, 9/0 outputs) and the second read gave no value.
The bench now makes two reads in one transient, and GAIN falls between them,
because the sequencer takes GAIN at each wake.

SHR fell on the TX edge
-----------------------

The first read bench gave an 11 % CDS error at a 30 mV column swing. The
sequencer ended SHR on the clock edge that raised TX, so the TX coupling into
FD lifted COL by 15 mV while HOLD_R was being sampled. The decodes of SHR,
TX and SHS now end one cycle earlier, as the read sequence requires, and the
error at the same swing fell to 0.29 % (read bench, tt).

Yosys buffer insertion
----------------------

``insbuf`` run before ``opt_clean`` added 40 buffers to the sequencer. It now
runs after ``opt_clean -purge``, which leaves the one buffer that separates
SEL from EN.

Sequencer leakage above its share
---------------------------------

The sequencer alone, as kit transistors with PD high and the clock stopped,
leaks 609 nA at fast_hot against its 550 nA share (12.7 nA at tt, scratch
runs of the sequencer netlist before the edge fix above). Its 18
sg13g2_dfrbpq_1 leak about 20 nA each. The whole channel draws 0.654 uA at
fast_hot (powerdown bench in the CI run of commit 2d3f627), inside the 1 uA
row, so the VDDL header of the fallback is not built.

Gain mismatch set by the output NMOS pair
-----------------------------------------

The first cut gave a gain-4 mismatch of 0.00504 (sigma/mean, mismatch bench,
30 samples at tt) against 0.005. Runs with mismatch enabled on one group of
devices at a time showed that the output NMOS pair dominates. It carries most
of the gain-4 signal current, from 10 to 26 uA, so its threshold mismatch
sets the ratio of the A and B signal currents. The strings gave 0.0014. Both
output NMOS devices went from 12/2 um to 24/4 um, the same W/L with four times
the area, and the class-AB copy MB1 was scaled with them. The row now reads
0.00282 (mismatch bench, tt). The larger devices load node N, so the gain-1
phase margin fell from 60 to 53.4 degrees at fast_hot (loop bench), which
met the 50 degree row but left little room for layout parasitics. Both Miller
capacitors were then enlarged from 20 to 23 um squares (1.6 pF in all), which
gives 57.2 degrees at fast_hot and slows the worst step settling from 0.77 to
0.87 us at slow_cold (loop and step benches). Note that with OUTB at 0.6 V
at slow_cold the output NMOS sits at the edge of saturation (Vds 0.24 V
against a Vdsat of 0.25 V, operating point only), so the low end of the
output range has little margin.

Merged wells in the drawn output stage
--------------------------------------

The first placement of the output side of oma_core gave each hv PMOS its own
n-well from the generator, with 1.4 um between guard rings, which left 0.02 um
between neighbouring wells and failed NW.b in the kit's DRC deck (one-thread
run on a scratch build of layout/oma_core.tcl with a pads-only stand-in of
oma_input). Every PMOS well on that side is on VDD, so the script now paints
one n-well over the whole PMOS row, and ``signoff run signoff/core.toml``
reports no DRC violation.

Output sink at the edge of saturation
-------------------------------------

At slow_cold, with a full-scale output at gain 4 (OUTB at 0.80 V), the output
NMOS MNOA and MNOB had a Vds of 0.252 V against a Vdsat of 0.238 V (scratch
operating point of oma_core). VCN comes from the 1/3 um diode MB7, and the
cascode MNCA drops it to 0.25 V at the sink's drain, while the cascode itself
had 0.55 V across it. MB7 is now 1/4 um, which raises VCN by 81 mV at
slow_cold. The headroom bench reads a sink margin of 80.3 mV at slow_cold on
the schematic and 106.8 mV on the extracted core (runs of the headroom bench
at the three corners). A 5 um MB7 gave 136 mV there, but VCN rises at
fast_hot too and left the output cascode only 7 mV over its Vdsat, so 4 um was
taken, which leaves the cascode 81 mV at fast_hot (extracted). The loop,
gain, step and wake figures moved by less than 0.1 degree, 0.01 % and 10 ns
at the three corners (schematic runs of those benches).

Anti-eclipse clamp loop at 12 degrees
-------------------------------------

The ae_loop bench breaks the clamp's loop at its sense port and measures the
return ratio by voltage and current injection. With the clamp engaged on a
bright pixel it gave 12.6 degrees at tt and 11.6 at slow_cold, with 50 to
66 dB of loop gain and a crossover near 27 MHz. X, loaded by the 0.24 uA of
M20, and COL, with 2 pF seen through the source of M15, are both
high-impedance nodes, so the loop has two low poles. A 0.3 pF cap_cmim (CM,
14 um square) from X to COL now splits them, and the bench gives 60.3, 59.8
and 60.5 degrees at tt, slow_cold and fast_hot, with the crossover near
2.8 MHz. A 1 pF and 100 kohm lead-lag from X to VDD gave 82 degrees in
scratch runs, but X then took about 4 us to recover when the clamp let go.
With CM in place, the column's fall at the transfer couples into X, so M29,
driven by a local inverter of TX, holds X at VDD while TX is high. The read,
overload and pixel benches at the three corners moved by less than 0.05 % and
3 mV against the CI run on commit 2d3f627 (schematic runs).

The bench first held the floating diffusion and the clamp gate through
1 Tohm. The leakage of the off switches then moved the held levels, and the
clamp engaged 246 mV below the reset level at tt instead of 121 mV. Both
holds now close to 1 Megohm once RST is low.

Noise bench measured a saturated amplifier
------------------------------------------

With the clamp open, INP had no DC path in the noise bench but ``rshunt``,
which pulled it to 16 mV, with OUTA, OUTB and HOLD_S near 35 mV (tt). The
amplifier sat at its lower rail, only the hold node's kT/C reached HOLD_S,
and the row read 21 uV. The bench now holds INP at VCLAMP through 1 Gohm. With
about 4 pF on INP that resistor's noise lies below 40 Hz, and after the CDS
weighting it adds 1.1 uV. The bench prints INP and OUTB - VCLAMP, and a failed
measure voids the figure unless OUTB lies within 0.2 V of VCLAMP and follows
four times the offset of INP within 20 mV. At tt INP sits 7.2 mV below VCLAMP
and OUTB 28.6 mV below it. A copy of the bench without the 1 Gohm path gave no
value, as it should. The estimate is 237.6 uV at 27 C and 260.4 uV at 85 C
against 400 uV (noise bench, tt, schematic), which agrees with the review's
237 and 261 uV.

The bench keeps RST high so that the floating diffusion has an operating
point, and the reset device then adds 95 uV, which a read does not have
because RST falls before SHR. The figure is therefore an upper bound, and
about 218 uV at 27 C without that share. The contributors below are
input-referred after the CDS weighting, at 27 and 85 C (noise_core bench on
the schematic, ``make noise-split``, whose record is kept in doc/). The
noise bench itself prints the shares outside the amplifier core and the core
as one figure, because the core's device names change once it is extracted.

.. list-table::
   :header-rows: 1

   * - Contributor
     - 27 C (uV)
     - 85 C (uV)
   * - Folded current sources and their cascodes
     - 109.5
     - 120.2
   * - Reference (beta multiplier and RREF)
     - 105.0
     - 119.6
   * - Reset device, on in the bench only
     - 95.4
     - 96.9
   * - Column source bias (MB11, MB12 on VBN)
     - 92.5
     - 103.6
   * - Output stage, both outputs
     - 68.6
     - 74.6
   * - Input tails and degeneration
     - 66.9
     - 72.5
   * - Source follower and row select
     - 47.8
     - 52.4
   * - Input pairs
     - 39.1
     - 43.2
   * - Loop and replica strings
     - 36.4
     - 39.4
   * - Column source devices
     - 33.6
     - 37.7
   * - Hold, clamp and gain switches
     - 16.3
     - 19.1
   * - Bench resistors (1 Gohm on INP, 5 ohm VCLAMP source)
     - 1.1
     - 1.2
   * - Total
     - 237.6
     - 260.4

The first budget gave the source follower and column source 250 uV, the
amplifier and strings 150 uV and the hold capacitors 30 uV. The measured
split is the other way round. The follower and column source devices give
58 uV together, while the amplifier core with its bias gives about 210 uV at
27 C. The row keeps about 35 % of margin at 85 C.

First read after power-down carried a pedestal
----------------------------------------------

HOLD_R slept near 0.1 V from power-up until the first SHR. When SHR closed,
the hold pair pulled OUTB from 1.80 V to 0.54 V, and OUTB recovered with about
100 ns of time constant at slow_cold, so HOLD_R ended the 0.8 us SHR window
0.6 mV low. The sequencer now holds SHR and SHS high in power-down, so the hold
pair tracks OUTB, which the replica string holds at VCLAMP while the amplifier
is off, and opens both on the first clock edge after the release (cycle 101).
HOLD_R then starts the first SHR at 1.77 V at slow_cold instead of 0.097 V.
At 10 % of full-scale light at gain 1 (31 mV on COL at slow_cold) the first
read gave 2.05 % of CDS error with the former sequencer and gives 0.23 % now
(first_read bench at slow_cold, schematic, the former run with the former
sequencer's compiled netlist in the same deck). The first_read row holds it
within 1 % at every corner.

An Icarus run of the synthesised netlist with PD released, GAIN changed and
PD raised and released again gave the same edges for every output as the
former netlist, apart from SHR and SHS in power-down and their fall at
cycle 101. The level shifters still power up with OUT low, because VDDL is
at 0 then and every shifter input is low whatever the sequencer's reset
state. Power-down current at fast_hot rose
from 0.654 to 0.697 uA (powerdown bench, schematic, the former value from the
same deck with the former netlist). A scratch build without the clock gate
read 0.683 uA, so about 29 nA came with the resynthesised logic and the new
states of SHR and SHS, and the gate adds about 14 nA. The row keeps 30 % of
margin.

Clock running in power-down
---------------------------

With the clock left running while PD was high, the sequencer drew about
6.7 uA from VDDL at tt, because every flip-flop's clock pin still toggled. A
latch-based clock gate (sg13g2_lgcp_1) now feeds every flip-flop but the two
of the synchroniser. Its enable is the synchronised release, which changes
just after a rising edge, so the gated clock starts on the next edge, the
edge on which the counter first counted before. With the clock running in
power-down the channel now draws 1.02 uA at tt, nearly all of it from VDDL
(powerdown bench at tt with ``--at clock=1``, sequencer as kit transistors,
schematic). That is above the 1 uA row, which holds with the clock stopped,
so a system that keeps the clock running in power-down should budget it.
The netlist writer needed no change for the new cell, and a pytest case
runs the cell from the writer's output in ngspice and checks that the clock
reaches the flip-flop only while the gate input is high.

VCLAMP applied before VDD
-------------------------

The sequencing bench holds VCLAMP at 1.8 V for 10 us with VDD and VDDL at 0,
then ramps both supplies and takes the first read at full-scale light and
gain 4. With VDD held at 0 V, VCLAMP delivers 238 uA at tt, 214 uA at
slow_cold and 276 uA at fast_hot, and nearly all of it leaves through the VDD
source. The path was not traced device by device. The read once VDD is up
gives 0.18, 0.17 and 0.24 % of CDS error (sequencing bench, schematic). The
README states the current beside the VCLAMP rating.

Block benches lost their operating point at slow_cold
-----------------------------------------------------

On the working tree after commit 599c82a the wake, step and gain benches
found no operating point at slow_cold, and two of 30 mismatch samples at
slow_cold failed in the same way, with NaN on every node after gmin and
source stepping. The shared block fixture now gives every node 1 Tohm to
ground with ``rshunt``, as the read benches do, and the three benches and the
failed mismatch sample converge (runs at slow_cold, schematic).

Corner crossings
----------------

``make crossings`` runs each block's shortest bench once at the crossings that
the specification's ranges allow, with the extracted amplifier core, and keeps
what signoff printed, failures too, in the crossing record under doc/. The
run on commit 66a9d93 held every row at every crossing, and no run failed.
The datasheet, section Corners and crossings, gives each block's worst
figure over the crossings and where it fell.

The tt runs with wcs and bcs passives are no worse than these, and the noise and
mismatch rows, which the specification sets at tt, were not run there. Three
worst cases stay as rows on locked corners through ``at``: wake_up_hot and
settling_hot at slow_cold with 85 C, and stability_g1_low_supply at fast_hot
with 3.0 V. The thinnest gain-1 margin (54.6 deg) came from that last row
inside the -20 C run, so ff at 3.0 V and -20 C lies 0.3 deg below the row's
own case at 85 C. An earlier crossing run on the schematic (commit 599c82a)
gave the same worst places, with 0.883 us of wake-up and 56.7 deg of gain-1
margin.

Mismatch margin
---------------

The mismatch row runs at tt, as the specification asks. The first cut's
30-sample figure of 0.0028 was a favourable draw. With the amplifier merged
into one flat schematic, the same 30 seeds give 0.0040 on the schematic and
0.0045 on the extracted core, and 100 seeds on the extracted core give 0.0040
(mismatch bench at tt, before the INP re-route below, which moves no device).
The CI run on the re-routed core reads 0.0040. ``make mismatch-cold`` runs the
bench at slow_cold with 30 seeds and keeps its output under doc/. It reads
0.0046 there on the extracted core (commit 66a9d93), so the slow, cold corner
leaves about 8 % of margin to the 0.005 of the row, and the output NMOS pair
still dominates, as the earlier note found. The dark CDS output at gain 4,
the column's fixed-pattern offset, lies between -0.026 and 0.062 mV with a
sigma of 0.024 mV at slow_cold, because the amplifier's offset reaches both
hold capacitors alike and cancels in the difference.

Input wiring attenuated the signal by 1 %
-----------------------------------------

The first drawing of oma_input ran INP in the Metal3 channels beside the
folding nodes, and the extraction gave it 35.9 fF to nets other than INM
(8.1 fF to VSS, 22.3 fF to FN1, FN2, FP1 and FP2). INP is fed through the
4 pF clamp capacitor, so that divider lost about 0.9 % of the signal. The
gain bench gave 0.855 % and 0.954 % at gains 1 and 4 at tt on the extracted
core, and the read and first_read benches 0.83 to 1.08 % at every light
level. Both input pairs are now ordered BAAB about one axis, INP rises on
that axis and joins the gates with bars of 4 and 5 um, and INM rises on both
sides of it as a shield that follows the input. INP now has 7.0 fF to nets
other than INM, and the gain bench gives 0.187 % and 0.286 % at tt
(extracted core). Coupling to INM is harmless, because INM follows INP in
closed loop.

Layout rules met in the first drawing
-------------------------------------

The generator's Metal2 on the heads of the 0.5 um rppd units is 0.133 um2
where two heads are joined, under the 0.144 um2 of M2.d, so a Metal2 bar
now covers each join. The contact Metal1 of the 0.3 um wide MS1 is 0.063 um2
against the 0.09 um2 of M1.d, and extra Metal1 covers it. Once the INP gates
lost their Metal2 stubs, each gate via's 0.3 um Metal2 pad stood alone at
0.09 um2 (M2.d again), and it is now a 0.4 um square. Short resistor columns
added about 4.6 % to RREF, RDP and RDN in the extracted netlist, because the
kit's model adds an end resistance at every head, so those resistors are
drawn in a few long rows instead, which leaves 0.7 % and 0.35 %. Each case
came from a one-thread KLayout DRC or an extraction of oma_input alone.

Recorded sweeps hid their own failures
--------------------------------------

The make targets that record a sweep under doc/ ran their steps in a brace
group piped into ``tee`` and then exited with a status variable set inside
the group. The group runs in a subshell of the pipeline, so the variable never
left it, and a failed ``signoff sim`` still ended the target with status 0.
The Makefile now runs every recipe in bash with ``pipefail``, and each group
exits with its own status, so a failed step fails the target after its output
is recorded.

Reset test read unknown bits as known
-------------------------------------

The first reset test used ``$isunknown`` on one bit of an array word chosen by
loop variables, and Icarus 13 gave a wrong answer there. The test now compares
each bit with 0 and 1 itself. Before it asserts PD it counts the unknown
outputs of the netlist at power-up and stops with an error if there are none,
so a test that cannot see an unknown fails instead of passing.

Flow and the hand-placed clock gate
-----------------------------------

The ihp-sg13g2 platform of the stock flow lists sg13g2_lgcp_1 as a cell not to
use. The RTL instantiates it by hand, and the flow keeps it and times its
enable (48.35 ns of setup slack at the slow corner on the routed sequencer of
the CI run on commit 280d097, where the block's worst is 38.39 ns on its
outputs). PD is
asynchronous and clears only the two synchroniser stages, so the SDC gives it
no hold check and bounds it to one clock period. The fast corner's hold slack
of 0.12 ns (CI run on commit f49165f) sits just above the repair
margin of 0.1 ns that the flow is given.

The flow times both corners with the platform's one RC model, the nominal
rules that the kit's own flow setup also uses, so its slacks leave out the
wires' corners. The kit ships Magic rules for min, nominal and max wires. On
the routed sequencer of the CI run on commit 280d097, OpenROAD's timing alone
with the max rules at the slow corner and the min rules at the fast corner
moved the slacks by 0.03 ns of setup and 0.002 ns of hold from the Magic
nominal rules (38.21 against 38.24 ns, 0.133 against 0.136 ns), which are
small beside the 0.12 ns hold slack.

Pixel compresses above the gain-4 full scale
--------------------------------------------

The model's light sweep found the CDS nonlinearity at gain 1 at 8.49 % of the
0.5 V full scale at tt (6.93 % at slow_cold, 3.90 % at fast_hot, model bench
in the CI run on commit f49165f), against the 0.5 % of the stretch row. Above about 25,000 electrons, which is the gain-4
full-scale charge, the photodiode no longer empties into the floating
diffusion. TX, with 3.3 V on its gate, leaves the photodiode at one threshold
below its gate, and the NMOS reset device leaves FD only about 0.3 V above
that level. Once FD has fallen that far, the two nodes share charge and the
conversion gain roughly halves, so 0.5 V at gain 1 needs 3.2 times the
gain-4 full-scale light. First reads at gain 1 with twice and four times that
light gave 373.8 and 581.9 mV on the transistors against 373.2 and 581.6 mV
from the model (first_read bench at tt with the extracted core, development
runs), so the compression is
the pixel's and not the model's.

Three changes of the pixel were tried on scratch copies of commit d615833,
each with the first_read bench at tt, gain 1 and five lights, with the
extracted core and the changed pixel schematic, and kept in the pixel
attempts record under doc/. The figure below is the largest
deviation from the best line through the lights whose output stays within
0.5 V, as a share of 0.5 V.

.. list-table::
   :header-rows: 1

   * - Pixel
     - Column reset level
     - Nonlinearity
   * - As built (NMOS reset, NMOS select, TX 0.3/0.45 um)
     - 1.636 V
     - 8.27 % (four lights)
   * - Attempt 1: PMOS reset on RSTB, FD resets to VDD
     - 2.133 V
     - 3.37 % (three lights)
   * - Attempt 2: attempt 1 and a PMOS select between VDD and the follower's
       drain
     - 2.183 V
     - 2.04 % (three lights)
   * - Attempt 3: attempt 2 and TX at 1.2/0.45 um
     - 2.181 V
     - 2.04 % (three lights), 2.43 % (five lights)

The PMOS reset removes the charge sharing at high light. With the NMOS
select, the column could not follow FD near its new reset level, because the
select device's own threshold limits COL, and the drain-side PMOS select
removes that limit. What remains lies at low light. In attempt 3 the first
quarter of the gain-1 range moved the column by 91 mV and each later quarter
by about 122 mV, which points to the charge transfer through TX ending below
threshold, where a small signal is not fully moved in the ten cycles of
transfer. The capacitor photodiode has no pinned potential to end the
transfer, and the reset and transfer pulses of the read sequence are equally
long, so none of the three changes reaches 0.5 %. None was adopted, because
each changes the pixel's ports and column levels for every read bench while
still missing the row by a factor of four. The row stays open in
``signoff/pending`` with these figures.

Dark level of 25 mV on the column
---------------------------------

The model's light sweep also found that the column moves by 25.2 mV between
the two samples at zero light (pixel run of the model at tt, CI run on
commit f49165f), so the CDS
output carries a dark level of about 25 mV at gain 1 and 101 mV at gain 4.
It is the same for every column and leaves the rows, which compare the CDS
output with the column swing, untouched, but it takes a tenth of the gain-4
range. The rows' benches drive the column from a source, which is why they
did not show it. The cause was not traced. The charge that TX's channel
leaves on FD when it turns off, and transfer through TX below threshold
while it is high, are the candidates. The review of the built channel traced
it to the soft reset, and the hard reset that replaced it leaves 1.5 to
7.0 mV at gain 4 (note Pixel reset kept a history).

Miller capacitor fault missed its plates
----------------------------------------

The second circuit fault was first drawn as Miller capacitors of a quarter
of their area, by a patch to the layout script. With sides of 11.5 and 16 um
the plates no longer reach the via stacks that the script places for the
23 um capacitors, so the extracted capacitors float and the fault measured an
open circuit instead of a small capacitor. The fault now shrinks the floating
diffusion capacitor of the pixel to a tenth of its area. The model's
conversion gain then rises from 10.21 to 18.81 uV per electron, FD resets
above VDD, and the read_corners row fails (20.7 % at tt and 36.3 % at
slow_cold, read bench with the extracted core on a patched copy, development
runs).

Model settles faster than the step bench
----------------------------------------

The first model's settling of a 1 V step was 0.556 us at tt against 0.721 us
from the step bench (CI run on commit f49165f), and it was thought to lack
slewing. It does not slew: a step of 2.5 mV on the column (the step bench at
tt with dcol=0.0025, extracted core, development run on commit 280d097) had
the same shape as the 250 mV step,
0.443 against 0.449 of the final value at 100 ns and 0.926 against 0.930 at
300 ns. The error was the output transfer. A zero and a pole fitted to OUTB
over OUTA below a quarter of crossover put OUTB 17 % ahead of OUTA at high
frequency (the first model's fit at tt, CI run on commit 280d097), while the
closed loop measured from INP has OUTB within 0.7 % of OUTA in magnitude up
to crossover, with 6 deg of lead (model's transfer run, CI run on commit
e7837cc). The model now takes OUTB as
OUTA times the low-frequency match, adds the column's 20 ns input pole and
the step bench's 20 ns edge, and gives 0.734 us against 0.721 us at tt. The
slew run's 14.9 uA into 1.53 pF (9.7 V/us) lies above the linear step's peak
slope of 6.3 V/us, so the slew segment is empty at every corner (model bench
of the CI run on commit e7837cc).

Model agreement rebuilt from block runs
---------------------------------------

The model's gain had been the product of step ratios from one transient of
the whole chain, so model_agreement compared the transistors with
themselves. It now composes each term from a run of its own block at the
corner: the clamp's capacitance and INP's load from an AC run of the clamp
and the amplifier in closed loop, the string ratio from a DC run of the
sleeping core with OUTA forced, the loop gain and poles from AC loop runs,
the output match from the AC transfer of OUTB over OUTA, and the hold gain
from a transient of the hold pair alone with its ADC loads and drive. The
small-signal terms are taken halfway through the mid-scale step, where a
slope equals the step's secant to second order.

The pixel term took three tries (development runs at tt on commit 4a66281).

* FD's charge on its AC capacitance curve, plus the dark read's step of FD
  (1.39 mV at tt), gave a column swing 0.9 % above the transistor read's, and
  the agreement read 0.47 % of full scale. The lit read showed no dark step
  beside the charge: FD falls by the charge on a slightly larger
  capacitance, because TX's channel and the photodiode side share the charge
  while TX is on and keep their share when it opens.
* Without the dark step the swing matched to 0.04 %, but that match was a
  coincidence of two errors of about 1 % each, and a model that leaves out a
  measured step is not a model of the pixel.
* The model now keeps the dark step and adds one capacitance beside FD's
  curve, found from a probe column at a light of its own (the light that
  takes FD down by 0.3 V on its curve, about twice the mid-scale light),
  which the pixel run reads beside the dark column on the same controls:
  0.11 to 0.12 fF over the corners. The agreement then reads 0.076, 0.049 and
  0.036 % of full scale at tt, slow_cold and fast_hot (CI run on commit
  83ac601).

With each term set to its ideal value in turn, the agreement reads as below
(model bench of the CI run on commit 83ac601, which prints these figures as
cds_diff_without_TERM_pct_fs). Only the follower, the shared capacitance and the
dark step move it past 0.2 % of full scale at every corner, and the clamp
attenuation at tt. The others cannot, because each is within 0.1 % of its
ideal value, and the output match is exactly 1 without mismatch.

.. list-table::
   :header-rows: 1

   * - Term set to its ideal
     - tt
     - slow_cold
     - fast_hot
   * - None (the model)
     - 0.076 %
     - 0.049 %
     - 0.036 %
   * - Clamp attenuation, 1
     - 0.202 %
     - 0.165 %
     - 0.177 %
   * - String ratio, 1/4
     - 0.091 %
     - 0.063 %
     - 0.053 %
   * - Loop gain, infinite
     - 0.096 %
     - 0.068 %
     - 0.082 %
   * - Output match, 1
     - 0.076 %
     - 0.049 %
     - 0.036 %
   * - Hold gain, 1
     - 0.021 %
     - 0.013 %
     - 0.026 %
   * - Shared capacitance, 0
     - 0.472 %
     - 0.451 %
     - 0.507 %
   * - Dark steps, 0
     - 0.434 %
     - 0.381 %
     - 0.612 %
   * - FD's capacitance curve, flat at its reset value
     - 0.143 %
     - 0.110 %
     - 0.114 %
   * - Follower, unity
     - 10.57 %
     - 10.74 %
     - 10.42 %

The read that the model is judged against runs every analog block of the
channel as transistors, with the supply and the controls replayed from the
pixel run, which makes them with the co-simulated sequencer and the level
shifters at transistor level. At tt and the mid-scale light it read 495.27 mV
against 495.64 mV from the model's former read deck, which co-simulates the
whole channel as the read bench does (0.038 % of full scale apart,
development runs on commit 4a66281). It took 47 s against 62 s alone, and 70
to 73 s within the CI run on commit e7837cc, where the co-simulated read had
taken 223 to 230 s within the CI run on commit 280d097.

FD's capacitance curve first came from one pixel copy whose FD level an
``alter`` moved. Its operating point failed at some levels and fell to a
transient operating point, which put FD near 0.29 V and gave 15.45 fF
where the neighbours gave 13.5 fF. One copy a level, each with a 1 Tohm
shunt on every node, gives a smooth curve from 13.99 fF at 0.9 V to 13.45 fF
at 2.0 V in 5 s (development runs at tt on commit 4a66281, pixel schematic).

With the floating-diffusion fault the model first stopped twice. The probe
light was the read bench's gain-4 full-scale light, which took the faulty
FD below its capacitance curve, so the probe is now aimed at 0.3 V of FD's
fall on the measured curve. The capacitance run then refused a photodiode
side larger than FD, which is physical once PHOTO sits below its pinning
voltage, so the check now bounds each capacitance alone (development runs
at tt, scratch clone of commit e6161c0 with the fault's patch).

The floating-diffusion fault moves the model: with FD's capacitor at a tenth
of its area the model's conversion gain is 27.4 uV/e- at tt against 9.80
uV/e- (make model-fd-fault, a scratch clone of commit ff89c83 with the fault's patch,
output kept in ``doc/model_fd_fault.txt``).

Model rows seen to fail
-----------------------

Each row on a model figure was run once on a planted change, in a scratch
clone of commit 4bf0f48 at tt with the extracted core (development runs).

.. list-table::
   :header-rows: 1

   * - Planted change
     - Rows missed
     - Figures
   * - The model settles to 1 % instead of 0.1 % (a change of the model's
       code)
     - model_settling, model_wake
     - 30.0 and 31.6 % (settling 0.504 against 0.721 us, wake-up 0.528
       against 0.772 us)
   * - The clamp capacitor at a tenth of its area (the clamp fault's patch)
     - model_gain_error_g4, model_gain_error_g1, model_wake
     - 2.41 and 2.32 %, and 34.7 %
   * - The follower left out of the pixel term (the model fault)
     - model_agreement
     - faults check of the CI runs

With the clamp fault the model still agrees with the read (0.043 % of full
scale), because it models the smaller clamp, and its settling stays within
6.0 % of the step bench. Its wake-up does not: the wake bench takes 1.154 us
against the model's 0.753 us. No term of the model's wake-up depends on the
clamp capacitor, and the cause in the transistors was not traced, so the
row shows where the model stops.

Model bench's run time under load
---------------------------------

The model bench had taken 543 to 565 s a corner with three CI runs sharing
the 8 cores, most of it one co-simulated read of 11.9 us. The first rebuild
(commit 20d91b8) replaced that read by the replayed read and the eleven-light
replays by FD's charge curve, but added the step and wake benches and a
second pixel run, and took 8.2 to 8.7 minutes a corner under the same load,
more than half of its 15-minute time-out. Three changes brought it down:

* one pixel run with a dark and a probe column on the same controls, in
  place of two runs;
* the channel's large-signal transfer from a DC sweep of the loop stage
  (about 12 s under load) in place of four ramp transients of 14.6 us
  (about 40 s each);
* runs started by what each needs: the pixel, step and wake runs once the
  bias level and FD's curve are known, the read once the chain gain and the
  pixel model are, and the other runs beside the read, which now steps at up
  to 10 ns (1 uV of CDS output against 2 ns at tt, development runs on
  commit 20d91b8).

The co-simulated read could not take the longer step: at 10 ns it stopped on
d_cosim's "time reversal in Icarus Shim VPI" at 0.25 us (development run at
tt on commit 280d097), so the replayed read, which has no co-simulation, is
the one that takes it.

With three CI runs started within 80 s of each other on commit 83ac601 (fresh
clones with empty HOMEs, load average 27 to 30 on 8 cores), the model bench
took 5.4 to 6.3 minutes a corner, within half of its time-out. Its longest
path is FD's curve (15 s), the pixel run (142 s) and the read (209 s).

Model tests that could not fail
-------------------------------

Fourteen changes to the model's code had passed all of its tests, partly
because pytest.approx keeps an absolute floor of 1e-12 when only a relative
tolerance is given, so a noise density near 1e-15 passed as zero, as its
square root or with the amplifier's share subtracted. Every comparison in the
model's tests now names its absolute tolerance, scaled to the quantity, and
known-answer cases built by hand cover each equation and the composition's
steps. ``make model-mutations`` applies 22 deliberate changes of the model's
code one at a time to a copy of the tree and runs the model's tests on each:
the review's changes (agreement over twice full scale, noise referred by the
gain-1 gain, the CDS interval doubled, the match inverted, wake-up without its
start-up, a linearity range of twice full scale, the magnitude for the
squared magnitude, the amplifier noise subtracted, an all-zero density,
femto read as atto) and each term of the model left out in turn. All 22 are
caught (``doc/model_mutations.txt``, commit edbcb63). The noise figures'
change was first missed, because main() composed them inline where no test
reaches, and it is caught since they have a function of their own.

.. list-table::
   :header-rows: 1

   * - Change
     - First test that fails
   * - Agreement over twice full scale
     - ``test_agreement_in_both_orders``
   * - CDS interval doubled
     - ``test_cds_interval_is_shr_fall_to_shs_fall``
   * - FD's capacitance held at its start level
     - ``test_fd_level_of_a_linear_capacitance``
   * - Amplifier noise density subtracted
     - ``test_output_density_adds_both_densities_then_takes_the_squared_gain``
   * - The magnitude in place of its square
     - ``test_output_density_adds_both_densities_then_takes_the_squared_gain``
   * - All-zero density
     - ``test_output_density_adds_both_densities_then_takes_the_squared_gain``
   * - Femto read as atto
     - ``test_spice_numbers``
   * - Ideal string ratio of 1/4
     - ``test_chain_gain_multiplies_its_terms``
   * - Infinite loop gain
     - ``test_closed_loop_gain_at_both_gains``
   * - Linearity range of twice full scale
     - ``test_sweep_lights_reach_full_scale_from_dark``
   * - Match inverted
     - ``test_chain_gain_multiplies_its_terms``
   * - Bias start taken as zero
     - ``test_startup_terms_of_an_exponential_bias``
   * - Clamp attenuation left out
     - ``test_chain_gain_multiplies_its_terms``
   * - Dark step left out
     - ``test_fd_signal_level_starts_below_reset_by_the_dark_step``
   * - Follower left out
     - ``test_column_swing_of_a_flat_pixel``
   * - Hold gain left out
     - ``test_chain_gain_multiplies_its_terms``
   * - Column's input pole left out
     - ``test_response_with_the_column_pole``
   * - Output match left out
     - ``test_chain_gain_multiplies_its_terms``
   * - Shared capacitance left out
     - ``test_transfer_capacitances_add_the_shared_capacitance``
   * - Slew segment left out
     - ``test_settling_of_a_slewing_step``
   * - Noise referred by the gain-1 gain
     - ``test_noise_figures_refer_by_gain_4s_chain``
   * - Wake-up without its start-up
     - ``test_wake_is_the_bias_start_plus_the_settling``

Noise referred by a typed gain
------------------------------

The noise benches divided the output noise by 4 to refer it to the column.
They now measure their own gain, HOLD_S over COL at 10 kHz in the same SHS
state, where the transfer is flat between the INP resistor's corner near 40
Hz and the closed loop's near 1.3 MHz, and a failed measure voids their
figures unless it lies between 3.8 and 4.1. At tt it is 3.986, which raises
the CDS noise by 0.36 % (noise bench with the extracted core, development
runs at 27 and 85 C on commit 280d097 with the change). The ``dc vcl`` sweep that checks the
operating point could not serve, because it moves the reference and INP
together.

Pixel reset kept a history
--------------------------

The review of the built channel ran the pixel alone and showed that its
reset did not reset. M1 had drain and gate on VDD, so FD floated once the
follower's Cgs had lifted it at SEL, and the photodiode was reset through TX
below threshold. The response to light had a toe and a knee (the pixel
compression note above), a dark level of 101 mV at gain 4, a first read after
1 ms of power-down 9 to 44 % short, and about 0.6 V of column swing per volt
of VDD moved between the photodiode's reset and the transfer. None of the
benches slept long, moved VDD or judged the pixel against light, so none saw
it.

The pixel now resets hard. M1's drain is the reset drain VRD, tied to VCLAMP
at the channel top, and RST at VDD keeps M1 in strong inversion down to
3.0 V at slow_cold, so FD resets to 1.8 V whatever it held. The photodiode
resets with FD through TX, which is also in strong inversion, during cycles
100 to 110 while RST is high. A capacitor photodiode cannot empty into FD, so
the transfer shares charge between the two, which is linear in the
photodiode's charge. The price is conversion gain (about 4 uV/e- at the
column instead of 10) and the reset noise that charge sharing leaves
uncancelled (about 130 electrons, datasheet section Noise). The column resets
to 0.78 V at slow_cold, enough for 0.6 V of linear swing.

Each attempt was judged by the same measures of the pixel and column source
alone: the linear range and dark level (pixel bench), the first read after
1 ms of power-down (long_sleep bench) and a VDD step between two reads
(supply_step bench).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Run
   * - 1: hard reset to VCLAMP and charge sharing, with the level shifters'
       fast RST and TX edges
     - Nonlinearity 0.22 to 0.28 % of 0.5 V from the best-fit line, every
       read alike, dark level 1 to 4 mV of column swing. The VDD step gave
       1.37 % of full scale at slow_cold and 1.40 % at fast_hot, against
       1 %.
     - Scratch decks of the pixel and column source with PWL controls (not
       kept) for the linearity, and the supply_step bench on a scratch copy
       of commit 2b2a6ea without the edge resistors and capacitors
   * - 2: attempt 1 with TX's edges slowed to a 20 ns time constant
     - VDD step 0.070 % at slow_cold and 0.125 % at fast_hot, dark level at
       gain 4 2.1 and 10.6 mV
     - pixel and supply_step benches on a scratch copy of commit 2b2a6ea
       without RST's resistor and capacitor
   * - 3: RST's and TX's edges both slowed, adopted
     - VDD step 0.070 and 0.125 %, dark level at gain 4 1.5 and 7.0 mV,
       first reads after 1 ms of power-down within 0.01 % of full scale
     - pixel, supply_step and long_sleep benches on the working tree that
       became commit 2b2a6ea, and the CI run

With fast edges, part of TX's channel charge stays on the photodiode when TX
falls at the end of its reset, and that charge follows TX's high level,
which is VDD. At 20 ns the channel drains back towards FD, which RST holds at
VRD, while TX turns off, and below its threshold the gate only couples
through its overlap, which no longer depends on VDD. The slow RST edge does
the same for FD's reset level at cycle 30 and brings FD's pedestal closer to
the photodiode's, which lowers the dark level at fast_hot. Each edge is set
by a 100 kohm rppd and a 0.2 pF cap_cmim on the line after its level
shifter, in the channel's switch drivers, because in an array the row lines
are the place for it.

The old soft reset, put back on a scratch copy under the new benches, failed
them all: the first read after 1 ms of power-down read 9.87 % of full scale
short at gain 4 (tt), the VDD step gave 147 % at slow_cold, and the pixel
bench voided its figures because FD reset to 2.617 V, 817 mV above VCLAMP.
Its dark swing alone, 0.74 mV at gain 4, would not have shown it, which is
why the pixel bench checks FD's reset level before it reports.

The model's figure for the stretch row now lies between 0.25 and 0.29 % at
the three corners, against 0.5 %, and almost all of it is the pixel's. The
channel from the column to the hold pair adds at most 0.005 % (model runs
and the light sweep, datasheet section Linearity and photon transfer).

Floating diffusion fault no longer moved the read
-------------------------------------------------

With the hard reset, a floating diffusion capacitor of a tenth of its area
no longer drives FD above VDD. The conversion gain rises by about a third,
to 5.18 uV/e- at fast_hot, and a full-scale read then gives 1.36 V at
gain 4, which the output stage still carries linearly, so read_corners met
its limit at all three corners on the patched copy (0.26 to 0.34 %, read
bench, development runs). The fault is now aimed at a row that judges the
pixel against light, conversion_gain, which holds the conversion gain at the
column within 15 % of its 4.0 uV/e- design value. With the pinned photodiode
FD alone holds the charge, the design value is 9.6 uV/e-, and the fault
raises the conversion gain to 25.0 to 26.1 uV/e- (faults check of the CI run
on commit 3f1e20a).

Pixel benches on one column bias
--------------------------------

The first pixel bench put every light's column source on one VBN diode. The
bright columns' falls pulled VBN down through the column sources' gates,
which added 1.0 mV to the dark column's swing at tt (1.63 against 0.63 mV).
Each copy now has its own 2 uA diode, as each column has behind its own core.
With ngspice's rshunt at 1 Tohm, as on the block fixture, the 1.8 pA that it
draws from FD and the photodiode added 0.65 mV to the dark swing at tt, so
the pixel fixture uses 10 Tohm, which still gives slow_cold an operating
point.

Noise bench held FD at VCLAMP
-----------------------------

The noise bench kept RST high so that FD had an operating point. With the
soft reset that left FD on a device near cut-off, close to the floating FD
of a read. With the hard reset it held FD at VCLAMP through a device in
strong inversion, so the follower's gate no longer followed its source, the
column current's noise met the follower's bare 1/gm, and the figure fell from
236.1 to 189.5 uV at 27 C (noise bench, extracted core, CI runs on commits
f49165f and 2b2a6ea). The model's noise run, which holds FD through a 1e12 H
inductor, gave 213.3 uV. The bench now holds RST low, as a read does, and FD
at its dark level through the same kind of inductor, which is noiseless and
resonates with FD near 1 Hz, where the CDS weighting removes it. It then
gave 210.1 uV at 27 C and 232.3 uV at 85 C (noise bench at tt, extracted
core, CI run on commit d5b78a1).

Read noise over the limit once the reset noise was counted
----------------------------------------------------------

With the hard reset and a capacitor photodiode, the transfer shared the
photodiode's charge with FD, and CDS could not cancel the reset noise that
the sharing left: the photodiode's kT/C when TX cut off at its reset, FD's
kT/C when RST fell, and the split when TX cut off after the transfer. Its
variance at FD is 2 kT C_PD / (C_FD (C_FD + C_PD)), 505 uV at the column at
tt, so the read held more noise than the 400 uV of the noise row in its reset
alone (548 uV with the channel's 213 uV, model bench in the CI run on commit
d5b78a1). The noise row, a ``.noise`` estimate, cannot hold sampled noise and
read 210 uV. The project row read_noise_g4 now adds the reset noise that the
pixel leaves to the ``.noise`` estimate in the noise bench itself, with FD's
and the photodiode side's capacitances from an AC run in the same deck.

Three pixels were judged by the same pixel, long_sleep, supply_step and
noise benches at tt, slow_cold and fast_hot (read noise at tt, 27 and 85 C).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Run
   * - 1: FD enlarged to about 30 fF (C1 4.15 by 4.15 um), charge sharing and
       sequence kept
     - Read noise 334.9 uV at 27 C and 367.2 uV at 85 C (reset noise 270.8
       and 295.8 uV, 105 electrons). Linear swing 0.599 V at slow_cold, dark
       level at gain 4 at most 1.66 mV, first reads after 1 ms of power-down
       within 0.004 %, VDD step 0.064 and 0.074 %, whole read at tt 0.280 %.
       Conversion gain 2.46 to 2.74 uV/e-, so gain 1's full scale needs
       190,000 electrons.
     - Benches on a scratch copy of commit ec8cbb5, lights scaled to the
       variant's full scale
   * - 2: TX held high from the transfer through the signal sample (58 to
       110) with FD near 20 fF (C1 3.26 by 3.26 um)
     - Read noise 309.5 uV at 27 C and 339.7 uV at 85 C, but TX's rising
       edge, no longer cancelled by its fall, left a dark level of 54 to
       109 mV at gain 4 (limit 20 mV), and the photocurrent moved FD by
       64 mV during SHS, which the hold pair lagged: the whole read at tt
       gave 1.46 % against 1 %.
     - Benches and the read bench with the sequencer patched, scratch copy
       of commit ec8cbb5
   * - 3: a pinned photodiode, sequence and pixel kept, adopted
     - Read noise 223.4 uV at 27 C and 246.3 uV at 85 C, reset noise 75.9
       and 82.4 uV at the column from 0.19 fF on the photodiode side of TX.
       Conversion gain 8.9 to 10.3 uV/e-, linear swing 0.511 V or more
       against one fitted line, dark level at gain 4 at most 1.7 mV, first
       reads after 1 ms of power-down within 0.0005 %, VDD step 0.254 %
       at most, whole read 0.339 % at most.
     - Noise and pixel benches during development, then the CI run on
       commit 3f1e20a

A 4T pixel's photodiode is pinned, which is what lets its transfer end: the
well is fully depleted at its pinning voltage, so TX moves every electron
onto FD, the reset empties it without kT/C, and CDS cancels FD's kT/C from
RST. The bench's photodiode is now such a well, 20 fF per volt below a
pinning voltage of 0.9 V and empty above it (subcircuit ``photodiode``),
beside the same photocurrent. FD stays above 1.1 V at gain 1's full scale at
every corner, well clear of the pinning voltage, so the transfer completes,
and the pixel, its sequence and the hard reset are unchanged. The conversion
gain becomes FD's own, about 9.6 uV/e- at the column, and every bench's
light was scaled to it (0.525 nA for gain 4's full scale at tt). What the
reset leaves is the kT/C of the 0.19 fF of junction and overlap on TX's
photodiode side, which the same formula takes with C_PHOTO in place of C_PD.

The read noise row takes the reset noise for the sequence's order of edges.
Let C_FD be FD's capacitance and C_PHOTO the capacitance on TX's photodiode
side when TX cuts off, with PHOTO at FD's level, and C_T their sum. TX cuts
off at cycle 110 with RST high, and leaves a charge of variance kT C_PHOTO on
the photodiode side. RST falls at cycle 30 and leaves kT C_FD on FD, which
the reset sample holds. The transfer at cycle 58 joins the two sides and
moves the well's electrons onto them, so the signal sample differs from the
reset sample by (C_PHOTO q_FD / C_FD - q_PHOTO + Q) / C_T, where Q is the
signal charge, and its variance is kT C_PHOTO / (C_FD C_T). When TX cuts
off again at cycle 68, the split leaves kT C_PHOTO C_FD / C_T of charge on
FD, a further kT C_PHOTO / (C_FD C_T). The sum, 2 kT C_PHOTO / (C_FD C_T),
is the capacitor photodiode's formula with C_PHOTO in place of C_PD, because
a pinned well that the transfer empties adds no charge of its own. The noise
bench measures C_FD and C_PHOTO by an AC current into FD or PHOTO of a pixel
copy in the same deck, and multiplies by the follower's gain, which the same
run gives.

A scratch copy whose ``photodiode`` subcircuit held a plain 20 fF capacitor
in place of the pinned well, the old capacitor photodiode, made the row fail:
C_PHOTO read 20.19 fF, and the read noise 543.9 uV at 27 C and 591.8 uV at
85 C, while the locked noise row stayed at 210.1 and 232.3 uV (noise bench
at tt on a scratch clone of commit aeef8e4, schematic with the extracted
core).

The first pinned well was written as a capacitance that depends on PHOTO,
ngspice's behavioural capacitor. It lost charge: a light of 0.1 nA moved FD
by 47 mV where four times that light moved it 4.43 times as far, and with a
sharper pinning edge the ratio rose to 6.4. When TX lifts PHOTO across the
pinning voltage within one time step, the solver takes the capacitance at
the new voltage, which is nearly zero, and up to half of a small signal's
charge vanishes. The well is now written by its charge, kept as a voltage on
1 fF whose current is the well's, and the same light ratio gives 3.994
(scratch decks of the pixel bench at tt with three lights, not kept).

Linear swing against one named line
-----------------------------------

The pixel bench took its linear swing against a least-squares line refitted
at each candidate top light, which lets the line follow a slow bend, and the
row ran at slow_cold only. Against the line through dark and the range's top
light the pinned photodiode's range ends at 0.455, 0.477 and 0.429 V at tt,
slow_cold and fast_hot, below the row's 0.5 V, because the response bows by
2.75 mV at mid-range between dark and 1.08 nA (pixel bench, development runs
on the tree of commit 3f1e20a). The bow is FD's junctions and the follower's
body effect, as before. A larger FD would dilute the junctions but not the
follower, and the capacitor photodiode's 33 fF bowed alike (0.27 % from the
least-squares line against 0.32 % now, model bench at tt).

The row now takes one least-squares line, fitted once from dark to the first
light that reaches 0.5 V, the range and kind of line that the nonlinearity
rows use, and judges every light against it at every corner: 0.511, 0.528 and
0.549 V. The bench prints the endpoint figure beside it as swing_endpoint_v,
and the datasheet gives both.

Overflow through TX's low level
-------------------------------

At 100 times gain 4's full-scale light the pinned well fills and PHOTO and FD
fall to about -0.4 V at tt, so their junctions conduct. A TX low level above
VSS lets the overflow pass into FD instead, and was tried on a scratch copy
of the pixel bench at tt with a 14th copy at 52.5 nA and TX's low level
remapped by an ideal source (scratch decks, not kept).

.. list-table::
   :header-rows: 1

   * - TX low level
     - Dark level at gain 4
     - PHOTO's lowest level while RST holds FD
     - FD at the reset sample
   * - 0 V (as built)
     - 1.02 mV
     - -0.40 V
     - -0.40 V
   * - 0.5 V
     - 0.98 mV
     - -0.05 V
     - -0.40 V
   * - 0.7 V
     - 0.95 mV
     - +0.11 V
     - -0.40 V
   * - 0.85 V
     - 0.90 mV
     - +0.23 V
     - -0.40 V

While RST holds FD, a low level of 0.7 V keeps PHOTO above 0 V without cost
in dark level or linearity, and from 0.85 V the top light starts to
compress. Once RST falls at cycle 30, though, FD floats, and the overflow
pulls it below 0 V before the reset sample at every low level, so both
junctions still conduct during the read. Keeping them off needs a drain that
holds through the read, such as a separate overflow gate to a supply, which
is a change of the pixel rather than of TX's level. The TX low level was not
adopted, and the datasheet states the junctions' levels at 100 times full
scale.

The overload bench's CDS figures at ten times full scale moved with how its
light source was written: with the added light as one behavioural current
whose expression held the whole switching, read 1 gave 1712.7 mV at gain 4,
and with the switching on a separate node that drives the current, 1831.3 mV
(tt, development runs), mostly through read 1's held reset level, which the
anti-eclipse clamp sets while the column is driven far past full scale. Both
runs repeated exactly and moved little with a 1 ns step. The cause was not
found. Both are far above the row's 1000 mV.

Model runs failed from a folder with capitals
---------------------------------------------

The model writes its decks into run folders of its own. It named the
sequencer's design in d_cosim's ``sim_args`` by its absolute path, which
ngspice lowercases, so from a clone such as ``Sensor_Projects/RegentColumn``
Icarus could not open the design, the sequencer never moved, and every
measure of its edges failed. The model now copies the design into each
co-simulated run folder and names it relative to it, as signoff does for its
own benches, and ``tests/test_model_cosim.py`` runs a co-simulated deck from
such a folder. With the pinned photodiode, the read fixture includes
``benches/photodiode.inc`` through ``$ROOT``, which the model fills in its own
decks but not in the files that they include, and its read run stopped on
"Cannot read environmental variable ROOT". The model now gives ngspice
``ROOT`` in its environment. The whole model then ran at tt from
``/tmp/Caps_Check/RegentColumn`` (commit 3f1e20a) with its rows met.

Output cascode out of saturation at fast_hot
--------------------------------------------

With OUTB at 0.65 V, the lowest level of the HOLD ports, the NMOS output
cascode MNCB had -62.6 mV of margin over its Vdsat at fast_hot, while the
sink below it kept 204 mV (headroom bench at vfull 1.15 on the schematic).
VCN came from the 1/4 um diode MB7, fed by the bias current. That diode runs
far above the cascode's current density, and the bias current changes by
1.77 times from slow_cold to fast_hot against 1.36 times for the sink's
current at that output, so VCN rose at fast_hot (1.333 V against 1.230 V at
slow_cold). Every stack fed by the bias current that was tried (a diode at
the cascode's length and density over a triode device or over an rppd
resistor, single diodes from 1/4 um to 16/1 um) spread the sink's drain by
145 to 200 mV between the two corners, and the window that leaves both
devices 50 mV is about 75 mV wide at fast_hot.

VCN for the output cascodes now comes from a one-eighth copy of the sink
(MB13, gate on N), whose current a PMOS mirror (MB14, MB15) feeds into a copy
of the cascode (MB16) over a long device in triode (MB17), and the cascodes
are 36 um wide instead of 12 um. The first version put the folded stage's
cascodes MN7 and MN8 on the same tracking VCN, which drops by about 0.24 V at
the reset level, so MN5 and MN6 went into triode and the loop gain at tt fell
from 72.3 to 60.2 dB at gain 1 and from 61.2 to 48.2 dB at gain 4 (loop
bench on the schematic). MN7 and MN8 therefore keep MB7 and MB8 on a net of
their own (VCF). On the extracted strip the margins are 86.6 / 66.7 /
111.4 mV for the sink and 153.9 / 218.6 / 66.0 mV for the cascode at tt /
slow_cold / fast_hot (headroom bench, extracted core, CI run on commit
e36cea2), and the phase margin, gain error, settling, wake-up and noise at
tt moved by less than 0.7 degree, 0.004 %, 10 ns and 0.3 uV on the
schematic (bench runs of the loop, gain, step, wake and noise benches before
and after). The new nodes PR and VCF had no sleep pull at first, which the
note on the power-down tail below describes.

The wider cascode costs kickback. The sampling edge now moves OUTA by 13 mV
for about 20 ns, against 1.4 mV before, and with 12 um cascodes on the new
bias it moved 5.7 mV (kickback bench at tt on scratch schematics), so more
than half of it comes through the larger gate-drain capacitance of MNCB onto
VCN, which only the output cascodes share now. The kickback_ratio row holds
it at 0.33 % or less of OUTB's kick (CI run on commit e36cea2).

Strings that could not share a centroid
---------------------------------------

The former drawing alternated loop and replica units in one array. At gain 4
the ratio that sets the gain is one loop unit (RL4) against the four replica
units, and a single unit cannot sit on the centroid of four that alternate
with it. Each unit is now two 6.25 kohm halves in series (XRL1A and XRL1B,
and so on, l = 48.1 um) on mirror columns of one 18-column array, so every
unit of both strings has its centroid on the array's centre, and any ratio of
units is common-centroid. The mid nodes (LM1 to LM4, RM1 to RM4) cross the
array on the top channel, and the layout build prints every unit's centroid
(run coupling).

Coupling of the output side into the loop
-----------------------------------------

In the former drawing, OUTA, OUTB, FB, LN1 and RN1 ran as adjacent Metal3
tracks. ``scripts/coupling.py`` on its extraction (``signoff extract
signoff/core.toml`` at commit 39f588d) gives 24.76 fF from OUTB and RN1 to
FB, LN1 and INM, of which 19.83 fF is LN1 to RN1, and 18.72 fF from OUTA to
OUTB. The strip keeps the two sides on their own tracks with VSS or VCLAMP
tracks between them, and the same reading gives 0.48 fF and 0.34 fF (run
coupling). The drawn core's kickback_ratio (0.32 % at tt, extracted, CI run
on commit e36cea2) is still above the schematic's (0.20 %), so part of what
reaches INM comes through the extraction's other couplings and capacitances
rather than these pairs. The ratio stays well under its 1 % limit, and it was
not traced further.

A port procedure that hid Magic's own
-------------------------------------

The first build of the stacked strip stopped with "wrong # args" at ``port
make``, because the top script defined a procedure named ``port``, which
replaces Magic's command of that name in its Tcl interpreter. The procedure
is now ``draw_port``. The Makefile also stops when a sub-cell's script leaves
no .mag or prints that it failed, because a missing sub-cell would otherwise
be read as an empty cell and show up only in LVS.

Power-down tail from the sink copy
----------------------------------

The first CI run with the new VCN bias (commit ddbea0a) read 51.1 nA from VDD
in power-down at tt and 76.3 nA at fast_hot, against 0.10 and 4.6 nA before,
while the powerdown row still passed. The new nodes PR and VCF had no sleep
pull. With N pulled low, the sink copy MB13 turns off and PR, the gate of the
PMOS mirror MB14/MB15, drifts up towards VDD only through MB14's own
subthreshold current, so MB15 keeps passing a current that decays slowly
into VCN, which QN2 holds at VSS. The bench averages VDD's current over the
fourth microsecond after power-down, where that tail dominated. QP10 now
pulls PR to VDD and QN11 pulls VCF to VSS whenever EN is low, and the
powerdown bench holds both among the nodes of the row sleep_pulls. VDD's
power-down current is 0.107 nA at tt and 4.58 nA at fast_hot again
(powerdown bench, extracted core, run CI on commit e36cea2).

Sweeps that rebuilt the layout under each other
-----------------------------------------------

Three recorded runs started at once in one clone (``make coupling``, ``make
crossings`` and ``make light-sweep``) each rebuilt the drawn core, because
every target depends on the phony target ``layout``, which empties
``build/layout`` and draws it again. The coupling run extracted a GDS that
another run was rewriting, and LVS refused it (65 nets in the layout against
45 in the schematic). The layout is now built once, and parallel runs are
started with ``make -o layout``, as the README's quick start says. The CI
runs its targets one after the other and is not affected.

VCLAMP port off its bar
-----------------------

When a shield track was added to the tap switch channel, oma_output grew by
2.4 um and its VCLAMP bar moved up, while the top script still placed the
VCLAMP port at the bar's former height. LVS then failed with "port VCLAMP
lacks 2 rppd end" (``signoff run signoff/core.toml --only drc,lvs``). The
output script now writes the bar's height to ``oma_output.ports``, and the top
script places the port from it.

Noise split lost the strings
----------------------------

After the string units were split into halves, the noise split bench still
named the resistors XRL1 to XRR4, and ngspice refused the sums ("RHS group +
onoise_n.xana.xcore.xrl1.nr1^2 invalid", ``make noise-split``). The bench now
names the sixteen halves, and counts the new bias devices of the output
cascodes with the output stage.

New rows seen to fail
---------------------

Each new or moved row was run once on a planted change in a scratch deck or
configuration, at tt, with the extracted core unless said otherwise.

.. list-table::
   :header-rows: 1

   * - Row
     - Planted change
     - Result
   * - kickback_ratio
     - 10 fF from OUTB to INM
     - 7.69 %, against 0.32 % without it
   * - kickback_return
     - 5 pF more Miller capacitance from OUTA to N and to P
     - OUTA still 2.94 mV (0.16 %) off its level 750 ns after SHR closes,
       with every operating-point check before the edge met, so no figure
   * - sink_headroom, cascode_headroom
     - the former VCN diode (schematic, fast_hot, OUTB at 0.65 V)
     - cascode margin -62.6 mV
   * - sleep_pulls
     - QP10 and QN11 left out (schematic)
     - 2 nodes off their rail (PR at 2.89 V, VCF at 0.38 V), against 0 with
       them on the same schematic
