* Read run: the whole analog channel at the model's light, controls replayed
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/readout_channel.spice
.include $ROOT/benches/photodiode.inc
.include inputs.inc
.options method=gear reltol=1e-4 rshunt=1e12

* Supply and controls recorded in the pixel run
* The pixel run makes them with the co-simulated sequencer, the kit's
* buffers and the level shifters at transistor level, so the read needs
* neither here.
.include replay.inc

* Clamp reference, photodiode, column wire and ADC loads of the read bench
.include $ROOT/benches/fixture_read_loads.inc

* The channel's analog blocks, connected as in readout_channel
xpix VDD 0 VCLAMP PHOTO RST TX SEL COL pixel_4t
xcol VDD 0 COL VBN EN ENB RST TX CLAMP COL column_source
xana VDD 0 VCLAMP COL HOLD_R HOLD_S VBN EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_analog

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VDD) v(SHR) v(SHS) v(xana.OUTB) v(xana.INP) v(xpix.FD)

* Step at most 10 ns between the replayed edges
* With no co-simulation a longer step is safe, and at tt it moved the CDS
* output by 1 uV against the 2 ns of the read bench.
tran 2n 11.9u 0 10n

* Edges and samples of the last complete read
meas tran vsupply find v(VDD) at=1u
let halfa = vsupply / 2
meas tran tshr when v(SHR)=$&halfa fall=last
meas tran tshs when v(SHS)=$&halfa fall=last
meas tran col_reset find v(COL) at=$&tshr
meas tran col_signal find v(COL) at=$&tshs
meas tran fd_reset find v(xpix.FD) at=$&tshr
meas tran fd_signal find v(xpix.FD) at=$&tshs
meas tran outb_reset find v(xana.OUTB) at=$&tshr
meas tran outb_signal find v(xana.OUTB) at=$&tshs
meas tran inp_reset find v(xana.INP) at=$&tshr
meas tran inp_signal find v(xana.INP) at=$&tshs
let tread = tshs + 100n
meas tran hold_r find v(HOLD_R) at=$&tread
meas tran hold_s find v(HOLD_S) at=$&tread
.endc
.end
