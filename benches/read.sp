* Read bench: power-down release, photodiode reset, first complete read at gain 4
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* Full-scale light at tt, gain 4, power-down release at 1 us
.param cpd = 20f
.param iphoto = 0.525n
.param tsupply = 0
.param clock = 1
.param tpd = 1.0u
.param gain = 1
.param tgain = 1
.csparam expected_gain = {1 + 3 * gain}

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL) v(VDD) i(vdd) i(vddl) i(vcl) v(xdut.SHR) v(xdut.SHS) v(xdut.EN)
save v(xdut.RST) v(xdut.TX) v(xdut.xana.OUTB)
tran 2n 11.9u

* Write the waveforms for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata read_waveform.txt v(COL) v(HOLD_R) v(HOLD_S) v(VALID) v(xdut.SHR) v(xdut.SHS) v(xdut.EN) v(xdut.RST) v(xdut.TX) v(xdut.xana.OUTB)

* Sample edges of the first complete read
meas tran vlogic find v(VDDL) at=1u
meas tran vsupply find v(VDD) at=1u
let half = vlogic / 2
let halfa = vsupply / 2
meas tran tvalid when v(VALID)=$&half rise=1
meas tran tshr when v(xdut.SHR)=$&halfa fall=last
meas tran tshs when v(xdut.SHS)=$&halfa fall=last
meas tran col_reset find v(COL) at=$&tshr
meas tran col_signal find v(COL) at=$&tshs
let tread = tvalid + 20n
meas tran hold_r find v(HOLD_R) at=$&tread
meas tran hold_s find v(HOLD_S) at=$&tread

* CDS output against the gain times the column swing
let col_swing_mv = (col_reset - col_signal) * 1e3
let cds_mv = (hold_r - hold_s) * 1e3
let cds_error_pct = 100 * abs(cds_mv - expected_gain * col_swing_mv) / (expected_gain * col_swing_mv)
print col_swing_mv
print cds_mv
print cds_error_pct

* Mean VDD and VCLAMP currents over the read, EN rise to EN fall
* The VCLAMP figure is the current that its source delivers.
meas tran ten_rise when v(xdut.EN)=$&halfa rise=last
meas tran ten_fall when v(xdut.EN)=$&halfa fall=last
meas tran ivdd avg i(vdd) from=$&ten_rise to=$&ten_fall
meas tran ivclamp avg i(vcl) from=$&ten_rise to=$&ten_fall
meas tran ivddl avg i(vddl) from=$&ten_rise to=$&ten_fall
let supply_ua = abs(ivdd) * 1e6
let vclamp_ua = -ivclamp * 1e6
let read_us = (ten_fall - ten_rise) * 1e6
print read_us
print supply_ua
print vclamp_ua

* VDDL current of the control buffers and level shifters
* The sequencer runs in d_cosim here, so its own current is not included.
let vddl_controls_ua = abs(ivddl) * 1e6
print vddl_controls_ua
.endc
.end
