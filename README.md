# regent-column

regent-column is a duty-cycled column readout channel for a CMOS image sensor on IHP SG13G2. It reads one pixel column: a 4T pixel drives a 2 pF column line, a capacitive clamp stores the reset level, and an operational mirrored amplifier (OMA) amplifies the change by 1 or 4. The OMA has two identical current outputs. Output A closes the loop through an rppd string that returns to the clamp reference, and output B drives a matched replica string whose top node is sampled, so the kickback of the sample-and-hold lands outside the loop. Two cap_cmim hold capacitors keep the reset and signal levels for the column ADC. A read sequencer in sg13g2 standard cells wakes the analog part for each read, takes one correlated double sampling (CDS) pair and puts it back to sleep.

```
                VDD 3.3 V                                           VCLAMP 1.8 V
                   |                                                     |
PHOTO --[pixel_4t]-+-- COL ---+--||--------- INP ----+---------+   +-----+----------+
 photodiode  RST TX SEL  2 pF |  C_CLAMP 4 pF        |         |   |                |
 (bench)                 wire |               [input_clamp]    |   loop string      replica string
                              |                                |   4 x R_U          4 x R_U
                       [column_source]                         |   tap at 1 or 4    dummy taps
                        VBN from oma                      +----+----+  |             |
                                                   INM <--|   oma   |--+ OUTA        |
                                                          | FCS and |                |
                                                          | class AB|-------- OUTB --+--[sample_hold]-- HOLD_R
                                                          +---------+                    2 x 1 pF   -- HOLD_S
                                                                                         ADC 0.5 pF each
CLK, PD, GAIN (VDDL) --[read_sequencer]-- 8 x [level_shifter] -- EN SEL RST TX CLAMP SHR SHS G4 (VDD)
```

## Results

RESULTS_TABLE

## Quick start

You need the tools of the machine image (ngspice, xschem, Yosys, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`) and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, `signoff/pending`.

Run one read at tt, with its result printed:

    make read

Run the tests, the whole sign-off on every configuration in `signoff/`, and print the pending list:

    make test

`make test` needs `pytest` (`python3 -m pip install pytest numpy`). `.ci/run` installs it and then calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted to `build/xschem/` by the Makefile |
| `spice/` | the hand-written channel top and the d_cosim wrapper of the sequencer |
| `rtl/` | the read sequencer in SystemVerilog and its build rules |
| `scripts/` | the writer of the sequencer's transistor netlist |
| `benches/` | ngspice testbenches, one for each figure of the specification |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | pytest cases, test inputs and planted faults |
