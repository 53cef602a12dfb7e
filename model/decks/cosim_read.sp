* Co-simulated read: the read bench at the model's light, gain 4
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include read_sequencer_cosim.spice
.include inputs.inc
.include $ROOT/benches/fixture_read.inc
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VDD) v(VALID) v(VDDL) v(xdut.SHR) v(xdut.SHS) v(xdut.xana.OUTB) v(xdut.xana.INP) v(xdut.xpix.FD)
tran 2n 11.9u

* Edges and samples as in the read bench
meas tran vlogic find v(VDDL) at=1u
meas tran vsupply find v(VDD) at=1u
let half = vlogic / 2
let halfa = vsupply / 2
meas tran tvalid when v(VALID)=$&half rise=1
meas tran tshr when v(xdut.SHR)=$&halfa fall=last
meas tran tshs when v(xdut.SHS)=$&halfa fall=last
meas tran col_reset find v(COL) at=$&tshr
meas tran col_signal find v(COL) at=$&tshs
meas tran fd_reset find v(xdut.xpix.FD) at=$&tshr
meas tran fd_signal find v(xdut.xpix.FD) at=$&tshs
meas tran outb_reset find v(xdut.xana.OUTB) at=$&tshr
meas tran outb_signal find v(xdut.xana.OUTB) at=$&tshs
meas tran inp_reset find v(xdut.xana.INP) at=$&tshr
meas tran inp_signal find v(xdut.xana.INP) at=$&tshs
let tread = tvalid + 20n
meas tran hold_r find v(HOLD_R) at=$&tread
meas tran hold_s find v(HOLD_S) at=$&tread
.endc
.end
