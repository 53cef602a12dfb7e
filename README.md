# regent-column

regent-column is a duty-cycled column readout channel for a CMOS image sensor on IHP SG13G2. It reads one pixel column: a 4T pixel drives a 2 pF column line, a capacitive clamp stores the reset level, and an operational mirrored amplifier (OMA) amplifies the change by 1 or 4. The pixel resets hard to VCLAMP, and its pinned photodiode empties completely into the floating diffusion, so the CDS output is linear in light, cancels the floating diffusion's reset noise and forgets what the pixel held before. The OMA has two identical current outputs. Output A closes the loop through an rppd string that returns to the clamp reference, and output B drives a matched replica string whose top node is sampled, so the kickback of the sample-and-hold lands outside the loop, and what still reaches the amplifier's input stays under 1 % of the kick (row kickback_ratio). Two cap_cmim hold capacitors keep the reset and signal levels for the column ADC. A read sequencer in sg13g2 standard cells wakes the analog part for each read, takes one correlated double sampling (CDS) pair and puts it back to sleep.

```
                VDD 3.3 V                                           VCLAMP 1.8 V
                   |                                                     |
PHOTO --[pixel_4t]-+-- COL ---+--||--------- INP ----+---------+   +-----+----------+
 photodiode  RST TX SEL  2 pF |  C_CLAMP 4 pF        |         |   |                |
 (bench) VRD = VCLAMP    wire |               [input_clamp]    |   loop string      replica string
                              |                                |   4 x R_U          4 x R_U
                       [column_source]                         |   tap at 1 or 4    dummy taps
                        VBN from the core                 +----+----+  |             |
                                                   INM <--|   oma   |--+ OUTA        |
                                                          | FCS and |                |
                                                          | class AB|-------- OUTB --+--[sample_hold]-- HOLD_R
                                                          +---------+                    2 x 1 pF   -- HOLD_S
                                                                                         ADC 0.5 pF each
CLK, PD, GAIN (VDDL) --[read_sequencer]-- 8 x [level_shifter] -- EN SEL RST TX CLAMP SHR SHS G4 (VDD)
```

## Results

The figures below were made by one CI run of `make test` on commit e36cea2, in a fresh clone under /tmp/Final3/RegentColumn (a path with capitals) with an empty HOME, which took 22 minutes alone on 8 cores. Each is the worst over tt, slow_cold and fast_hot unless the row names a corner. The View column says what was simulated. "Extracted core" means that the amplifier core (oma_core, with both strings and their switches) is the netlist that Magic extracts from its layout, while the other blocks are schematics with the kit's junction areas and estimated wire loads. "Pixel and column source" rows run those two blocks alone with the read sequence's edges, and take a gain-G output as G times the column swing. "Model" rows come from the Python model of the channel, whose parameters come from block runs at each corner. The Run column names a run in the datasheet's table of runs. The datasheet (regent-column readout channel, section Performance) gives every row, the supply currents, the crossings, the mismatch spread, the read noise with the pixel's reset noise, the light sweep and the plots.

`signoff run signoff/channel.toml` and `signoff run signoff/core.toml` both end in SIGNOFF PASS, and every row is met, the stretch row for the CDS nonlinearity at gain 1 among them. `signoff/pending` lists two pixel findings (the stricter endpoint range of the pixel's swing and the junctions that conduct at 100 times full-scale light), and records that the specification's request for project scripts of two layout rules is left to the kit's DRC deck, which the sign-off runs.

| Figure | Limit | Result | Where | View | Run |
|---|---|---|---|---|---|
| Wake-up to 0.1 % of final, gain 4, mid-scale input | at most 2 us | 0.812 us | slow_cold | extracted core | CI |
| Settling of a 1 V output step to 0.1 %, gain 4 | at most 1.5 us | 0.849 us | slow_cold | extracted core | CI |
| Gain error, gain 1 | at most 1 % | 0.151 % | fast_hot | extracted core | CI |
| Gain error, gain 4 | at most 1 % | 0.279 % | fast_hot | extracted core | CI |
| Gain mismatch at gain 4, sigma/mean of 30 seeded samples | at most 0.005 | 0.0041 | tt | extracted core | CI |
| CDS noise at gain 4, input-referred, estimate from .noise | at most 400 uV | 232.9 uV (210.8 uV at 27 C) | tt, 85 C | extracted core | CI |
| Read noise at gain 4, input-referred, .noise estimate and the pixel's reset noise in power | at most 400 uV | 247.0 uV (224.0 uV at 27 C) | tt, 85 C | extracted core | CI |
| Mean VDD current over a full-scale read | at most 300 uA | 134.2 uA | tt | extracted core | CI |
| Power-down current, both supplies, clock stopped | at most 1 uA | 0.695 uA | fast_hot | extracted core | CI |
| Full read at full-scale light, gain 4, CDS error | at most 1 % | 0.220 % | tt | extracted core | CI |
| Full read at every corner, CDS error | at most 1 % | 0.274 % | fast_hot | extracted core | CI |
| Phase margin, gain 1 / gain 4 | at least 50 deg | 54.4 / 80.9 deg | fast_hot | extracted core | CI |
| Bias start-up to 1 % (EN release and 100 us supply ramp) | at most 1 us | 0.487 us | slow_cold | extracted core | CI |
| Model against transistors, settled mid-scale CDS output | at most 0.2 % of full scale | 0.078 % | tt | model and extracted core | CI |
| Model's gain error, gain 4 | at most 1 % | 0.212 % | fast_hot | model, extracted core in its block runs | CI |
| Model's gain error, gain 1 | at most 1 % | 0.123 % | slow_cold | model, extracted core in its block runs | CI |
| Model's settling against the step bench that it runs | within 10 % | 2.2 % | slow_cold | model and extracted core | CI |
| Model's wake-up against the wake bench that it runs | within 10 % | 9.0 % | slow_cold | model and extracted core | CI |
| CDS nonlinearity at gain 1 (stretch) | at most 0.5 % of 0.5 V | 0.364 % | fast_hot | model | CI |
| CDS nonlinearity at gain 4 | at most 0.5 % of 1 V | 0.140 % | fast_hot | model | CI |
| Pixel's linear column swing, within 0.5 % of 0.5 V of one fitted line | at least 0.5 V | 0.511 V | tt | pixel and column source | CI |
| Dark level at gain 4 | at most 20 mV | 1.71 mV | fast_hot | pixel and column source | CI |
| Conversion gain at the column | 8.16 to 11.04 uV/e- | 8.93 to 10.30 uV/e- | every corner | pixel and column source | CI |
| First read after 1 ms of power-down against the second, gain 4 / gain 1 | at most 0.5 % | 0.0002 / 0.0005 % | fast_hot | pixel and column source | CI |
| Read after VDD stepped from 3.0 to 3.6 V against a steady 3.6 V, gain 4 | at most 1 % | 0.254 % | slow_cold | pixel and column source | CI |
| Sequencer testbench, failed checks | 0 | 0 | no corner | RTL and synthesised netlist | CI |
| Sequencer reset test, unknown outputs | 0 | 0 | no corner | synthesised netlist | CI |
| Sequencer setup slack, 5 % derate | at least 0 ns | 38.39 ns | slow | routed sequencer | CI |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.124 ns | fast | routed sequencer | CI |
| Sequencer routing, DRC and antenna violations | 0 | 0 | no corner | routed sequencer | CI |
| Settling of the core alone, 1 V step, gain 4 | at most 1.5 us | 1.099 us | slow_cold | extracted core | CI |
| Output sink over its Vdsat, OUTB at 0.65 V, gain 4 | at least 50 mV | 66.7 mV | slow_cold | extracted core | CI |
| Output cascode over its Vdsat, OUTB at 0.65 V, gain 4 | at least 50 mV | 66.0 mV | fast_hot | extracted core | CI |
| Kickback at INM over the kick at OUTB, sampling edges, gain 4 | at most 1 % | 0.328 % | fast_hot | extracted core | CI |
| OUTA back within 0.1 % after a sampling edge | at most 800 ns | 40.5 ns | slow_cold | extracted core | CI |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| CLK | input | VDDL | 20 MHz clock, may stop while PD is high |
| PD | input | VDDL | power-down, high is off, asynchronous, and held high while VDD and VDDL rise |
| GAIN | input | VDDL | 0 for gain 1, 1 for gain 4, taken at each wake |
| VCLAMP | input | 1.8 V | clamp reference, string return and the pixel's reset drain, never above VDD + 0.3 V, from a source of 5 ohm or less for one channel; N columns that share it need N times its impedance at most 7.6 ohm (7.6 mohm for 1000 columns) to keep a bright row's banding under 0.1 % of full scale (datasheet, section VCLAMP shared by an array) |
| PHOTO | analog | | photodiode node |
| COL | analog | | column line (2 pF of wire) |
| HOLD_R, HOLD_S | output | 0.65 to 1.8 V | held reset and signal levels, each loaded by a 0.5 pF ADC |
| VALID | output | VDDL | high from the end of a complete read's SHS until the next SHR or PD |

VCLAMP must never rise above VDD + 0.3 V, which is an absolute maximum rating. With VDD held at 0 V and VCLAMP at 1.8 V, VCLAMP delivers 214 to 276 uA into the VDD rail (sequencing bench at slow_cold and fast_hot, extracted core, CI run on commit 3f1e20a), so a VCLAMP source that comes up first back-powers VDD. The channel reads normally once VDD is up, and the sequencing row holds that first read within 1 %.

## Read sequence

A read lasts 112 cycles of 50 ns, and reads repeat every 200 cycles while PD is low. EN and SEL rise at cycle 0, RST falls at 30, CLAMP falls at 40, SHR is high from 41 to 57, TX from 58 to 68 and SHS from 59 to 98. VALID and RST rise at 99, TX resets the photodiode from 100 to 110, and the channel sleeps again at 112. PD resets the sequencer at once into power-down, with RST and TX high, so the photodiode and FD are held at VCLAMP. The sequencer has no other reset, so PD must be high while the supplies rise. With PD low at power-up, the first read can be incomplete and VALID can still rise after it. SHR and SHS are high in power-down as well, so the hold pair tracks OUTB, which the replica string holds at VCLAMP while the amplifier is off. Its release passes a two-stage synchroniser, and the sequencer then starts at cycle 100 and opens SHR and SHS on its first edge, so the first read has a full integration, its reset sample starts from VCLAMP like any later one, and VALID stays low until a complete read. Only the synchroniser sees the clock in power-down, because a latch-based clock gate (sg13g2_lgcp_1) opens on the release.

## Pixel

The pixel's reset device M1 has its drain on VCLAMP (the pixel's port VRD) and its gate on RST, which is at VDD when high, so M1 stays in strong inversion and FD resets to 1.8 V exactly at every corner. The photodiode is the bench's model of a pinned photodiode (subcircuit `photodiode` in `benches/photodiode.inc`): a well that holds 20 fF per volt below its pinning voltage of 0.9 V and is empty above it, beside a photocurrent. TX, in strong inversion, lifts the photodiode above its pinning voltage while RST is high from cycle 100 to 110, which empties it, and the transfer at cycle 58 moves all of its charge onto FD, which stays above 1.1 V at gain 1's full scale. A read therefore depends neither on how long the pixel sat in reset, nor on what it read before, nor on VDD between the photodiode's reset and the transfer, and a change of VCLAMP there reaches the read at 0.4 % of its size or less (VCLAMP dip bench on the pixel and column source schematics, run vclamp-dip in the datasheet). RST and TX rise and fall with a 20 ns time constant (100 kohm of rppd and 0.2 pF of cap_cmim after each level shifter), so the gates' channel charge drains to VCLAMP while they turn off and the reset levels do not follow VDD.

The photodiode is modelled as pinned because the photodiode of a 4T pixel is. A capacitor in its place cannot empty, so the transfer shares its charge with FD, and the reset noise that CDS cannot cancel then reaches 505 uV at the column at tt, more than the 400 uV of the whole read (model with the extracted core, CI run on commit d5b78a1). The well's charge, not its capacitance, is written as a function of PHOTO, because a capacitance that drops to zero at the pinning voltage lost up to half of a small signal's charge in the solver (design notes).

FD alone, 13.5 fF, sets the conversion gain, 8.9 to 10.3 uV per electron at the column (pixel bench, pixel and column source schematics, CI run). CDS cancels FD's kT/C from RST. What it leaves is the kT/C of the 0.19 fF on TX's photodiode side, 2 kT C_PHOTO / (C_FD (C_FD + C_PHOTO)) at FD, which is 75.9 uV at the column at tt (noise bench, CI run). The project row read_noise_g4 adds it in power to the channel's `.noise` estimate in the noise bench, with both capacitances from an AC run in the same deck: 224.0 uV at 27 C and 247.0 uV at 85 C, or 23 electrons at 27 C (extracted core with the other blocks as schematics, CI run). The locked noise row stays the `.noise` estimate of the channel.

Six rows judge the pixel against light rather than against its own column swing: pixel_swing, dark_level_g4, conversion_gain, first_read_long_sleep, first_read_long_sleep_g1 and supply_step. Their benches run the pixel and column source alone, driven by the read sequence's edges through the channel's level shifters and switch drivers, and take a gain-G output as G times the column swing, because a whole channel through 1 ms of sleep or at thirteen lights would not fit CI. pixel_swing takes the largest swing whose lights all lie within 2.5 mV of one least-squares line, fitted once from dark to the first light that reaches 0.5 V, at every corner, and the pixel bench prints the stricter range against the line through dark and the top light beside it (0.43 to 0.48 V, below 0.5 V, pixel bench, CI run). The stretch row cds_nonlinearity_g1 and the row cds_nonlinearity_g4 judge the model's CDS output against its least-squares line over electrons, at eleven evenly spaced lights from dark to each gain's full scale, scaled at each corner, with the channel's static transfer from a DC sweep of the clamp, core, strings and hold pair, as a share of that gain's full scale. The read, first_read, sequencing and overload rows keep judging the whole channel's CDS output against the gain times its column swing, which is what they are for. `make light-sweep` runs the whole channel against light outside CI.

## Model

The Python model in `model/` composes the channel from runs of its own blocks at each corner, through the sign-off's header and the extracted core: the clamp's capacitances with the amplifier in closed loop, the string ratio from a DC run, the loop gain and poles from AC runs, the match of output B to output A, the hold pair alone with its ADC loads, FD's capacitance curve, the follower's DC curve, and the pixel at dark and at a probe light. Each term is an equation of `model/channel.py`. The model predicts the settled mid-scale CDS output at each corner's light for half of gain 4's full scale, and the row model_agreement compares it with one transistor read of every analog block at that light. The model bench also runs the step and wake benches, and the rows model_settling and model_wake hold the model's settling (two-pole loop, the column's input pole and a slew segment) and wake-up (bias start and settling) within 10 % of them. The rows model_gain_error_g1 and model_gain_error_g4 hold its predicted gain errors. A change of the model's code that leaves the follower out is caught by model_agreement, and the clamp capacitor fault by model_gain_error_g1. The datasheet (section Channel model) gives each term, the run that made it, and what the agreement reads with each term removed.

## Amplifier core layout

The amplifier, its loop string and the replica string form one cell, oma_core, drawn in Magic as a vertical strip for a column-parallel array and signed off as kind analog by `signoff/core.toml`. Two scripts draw its sub-cells with the kit's device generators, and `layout/oma_core.tcl` stacks them and draws the ports. A KLayout step (`layout/rppd_block.py`) adds the EXTBlock layer over the rppd bodies, which Magic does not write. `make layout` builds `build/layout/oma_core.gds`, `make layout-image` draws the plot below (the strip turned on its side, its bottom edge at the left), and `make coupling` records the layout build's figures and the extracted coupling in `doc/coupling.txt` (run coupling in the datasheet).

| Cell | Script | Width | Height | Area |
|---|---|---|---|---|
| oma_core | `layout/oma_core.tcl` | 48.00 um | 279.14 um | 13,399 um2 |
| oma_input (bottom) | `layout/oma_input.tcl` | 48.00 um | 149.50 um | |
| oma_output (top) | `layout/oma_output.tcl` | 48.00 um | 127.64 um | |

![oma_core layout](doc/oma_core_layout.png)

oma_input holds the bias, the complementary input pairs, the folded stage and the class-AB control, with the two Miller capacitors drawn over the bias rows. Only the VDD rail runs on Metal4 under them, and no Metal5 wire runs under a MIM, whose bottom plate is Metal5. oma_output holds, from the bottom, the tap switches, the VCLAMP bar, the string array and the output rows. Twelve Metal4 rails cross from one sub-cell to the other at fixed places (VSS, FB, OUTA, G4, G4B, EN, ENB, VCN, VCP, N, P and VDD), and the ports sit at the strip's bottom edge, except OUTB at the top edge (towards the hold pair) and VCLAMP, a 3 um Metal3 bar across the whole width, so that neighbouring columns abut on it.

Matching is drawn as follows, and the layout build prints every centroid from the drawn geometry (run coupling):

| Group | Arrangement | Centroids |
|---|---|---|
| String units | each unit is two halves in series on mirror columns of one 18-column array, with a dummy column at each end | every unit of both strings at the array's centre, so both gain ratios (gain 4: RL4 against RR1 to RR4, gain 1: RL1 to RL4 against RR1 to RR4) are common-centroid, 0 um apart |
| Output sinks MNOA/MNOB, PMOS outputs MPOA/MPOB | one finger strip each, D AA BB BB AA D, with the dummy fingers between two supply strips | A and B 0 um apart |
| Cascodes MNCA/MNCB, MPCA/MPCB | six 2-finger units each, D A B B A D | A and B 0 um apart |
| Input pairs | split halves BAAB about one axis, tails mirrored | common axis |
| Tap switches | loop switches ML1 to ML4 and replica switches MR1 to MR4 alike in shape and orientation, mirrored about the strip's centre | |

The output side (OUTB, RN1 to RN3 and the replica's mid nodes) and the loop side (OUTA, FB, LN1 to LN3 and INM) keep to their own tracks, with VSS or VCLAMP tracks between them in the tap switch channel, both string channels and the output channel, and OUTA and OUTB leave the output channel on 23.84 um of Metal3 each. Beyond that channel their routes serve different loads: OUTA runs down its rail to the loop string and the Miller capacitors, and OUTB to the replica string and up to its port, so the extracted OUTA carries 67.3 fF in all against 45.7 fF on OUTB, capacitances to the other nets of the core, Miller capacitors aside (extracted layout, run coupling). The extracted coupling from OUTB and RN1 to FB, LN1 and INM is 0.48 fF in all, against 24.8 fF in the former drawing, and OUTA to OUTB is 0.34 fF, against 18.7 fF (run coupling). The VCLAMP return from each string's VCLAMP head to the bar's end is at most 1.92 ohm with the kit's typical sheet and via resistances and 3.12 ohm with its high ones, computed by `layout/oma_output.tcl` from the drawn geometry (20 Via1 cuts, 6.41 um of 2 um Metal2, 24 Via2 cuts and up to 27.7 um of the bar, run coupling), while extraction stays capacitance only.

INM and FB are separate ports, joined at the channel top, so that the loop bench can break the loop between them. In run CI the core signs off with no DRC error in the kit's deck, an LVS match of 105 devices and its settling row met on the extracted netlist at the three corners, and a planted fault (a tap switch wired to the wrong string node) is caught by LVS.

## Quick start

You need the tools of the machine image (ngspice, xschem, Magic, KLayout with its Python module, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy) and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run one read at tt, with its result printed:

    make read

Run the tests, the whole sign-off on every configuration in `signoff/`, and print the pending list:

    make test

Both commands make the folder that xschem needs in your home and install `pytest` and `numpy` with pip when they are missing. `.ci/run` installs the Debian packages that the build uses, then calls `make test`.

The sequencer's testbench and reset test (`make logic-bench`), its flow (`make flow-bench`) and the model (`python3 model/command.py`, which needs the variables that `signoff` sets) run inside the sign-off.

Longer runs stay outside CI, and each writes what it printed, failures too, with the commit it ran on, to a text file in `doc/`:

| Command | Record | What it runs |
|---|---|---|
| `make light-sweep` | `doc/light_sweep.txt` | the whole channel at eleven lights from dark to each gain's full scale at tt, slow_cold and fast_hot, and its nonlinearity |
| `make mismatch-cold` | `doc/mismatch_slow_cold.txt` | the mismatch bench at slow_cold |
| `make crossings` | `doc/crossings.txt` | each block's shortest bench at the crossings of the supply, temperature and process ranges |
| `make noise-split` | `doc/noise_split.txt` | the contributors to the CDS noise, on the schematic |
| `make vclamp-dip` | `doc/vclamp_dip.txt` | the pixel's second read after a 4 mV dip of VCLAMP over the first read's photodiode reset, at tt, slow_cold and fast_hot |
| `make sequencer-current` | `doc/sequencer_current.txt` | the VDDL current of the clocked sequencer as kit transistors |
| `make plots` | `doc/plots.txt` | the read, wake-up and step plots at tt and the layout plot |
| `make vclamp-array` | `doc/vclamp_array.txt` | full-scale reads through a VCLAMP impedance shared by 1000 columns, at tt, slow_cold and fast_hot |
| `make coupling` | `doc/coupling.txt` | the layout build's figures of the drawn core and its extracted coupling between the output side and the loop side |
| `make ptc linearity` | `doc/model_tt.txt` | the model at tt, then the photon-transfer curve and the linearity plots |
| `make model-fd-fault` | `doc/model_fd_fault.txt` | the model at tt in a scratch clone with the floating-diffusion fault |
| `make model-mutations` | `doc/model_mutations.txt` | the model's tests against 22 deliberate changes of the model's code, one at a time |

The plots need `matplotlib`, which these targets install with pip when it is missing. Run one target at a time in one checkout, because each rebuilds the drawn core in `build/layout`, and two at once overwrite each other's files. To run several at once, build the layout first and pass `-o layout` to each.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted to `build/xschem/` by the Makefile |
| `layout/` | the Magic scripts that draw the amplifier core's two sub-cells and stack them, the EXTBlock step and the plot script |
| `spice/` | the hand-written channel top and the d_cosim wrapper of the sequencer |
| `rtl/` | the read sequencer in SystemVerilog and its build rules |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the OpenROAD flow script of the sequencer, its SDC and its report readers |
| `model/` | the Python model of the channel: its equations (`channel.py`), block runs (`blocks.py`, `runs.py`, `decks/`), composition (`command.py`) and plots |
| `scripts/` | the writer of the sequencer's transistor netlist, the light sweep's and the model mutations' runners, the waveform plot script and the reader of the drawn core's coupling |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, recorded runs and plots |
| `tests/` | pytest cases, test inputs and planted faults |
