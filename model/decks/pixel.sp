* Pixel run: the read's timing and controls, a dark column and a probe column
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/readout_channel.spice
.include read_sequencer_cosim.spice
.include $ROOT/model/decks/pixel_channel.inc
.include inputs.inc
.include fixture_pixel.inc
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
save v(VDD) v(COL) v(xdut.xcolumn.xpix.FD) v(xdut.xprobe.xpix.FD) v(xdut.EN) v(xdut.ENB) v(xdut.SEL) v(xdut.RST) v(xdut.TX)
save v(xdut.CLAMP) v(xdut.CLAMPB) v(xdut.SHR) v(xdut.SHRB) v(xdut.SHS) v(xdut.SHSB) v(xdut.G4) v(xdut.G4B)
tran 2n 11.9u

* Edges of the first complete read
meas tran vsupply find v(VDD) at=1u
let halfa = vsupply / 2
meas tran tshr when v(xdut.SHR)=$&halfa fall=last
meas tran tshs when v(xdut.SHS)=$&halfa fall=last
meas tran ttx_reset when v(xdut.TX)=$&halfa fall=1 td=$&tpd
meas tran ttx_transfer when v(xdut.TX)=$&halfa fall=1 td=$&tshr
meas tran tclamp when v(xdut.CLAMP)=$&halfa fall=last
meas tran trst when v(xdut.RST)=$&halfa fall=last

* Column and floating diffusion at both samples
meas tran col_reset find v(COL) at=$&tshr
meas tran col_signal find v(COL) at=$&tshs
meas tran fd_reset find v(xdut.xcolumn.xpix.FD) at=$&tshr
meas tran fd_signal find v(xdut.xcolumn.xpix.FD) at=$&tshs
meas tran probe_fd_reset find v(xdut.xprobe.xpix.FD) at=$&tshr
meas tran probe_fd_signal find v(xdut.xprobe.xpix.FD) at=$&tshs

* Controls and supply for the replayed read
set wr_singlescale
set wr_vecnames
wrdata controls.txt v(VDD) v(xdut.EN) v(xdut.ENB) v(xdut.SEL) v(xdut.RST) v(xdut.TX) v(xdut.CLAMP) v(xdut.CLAMPB) v(xdut.SHR) v(xdut.SHRB) v(xdut.SHS) v(xdut.SHSB) v(xdut.G4) v(xdut.G4B)
.endc
.end
