* First-read bench: the first complete read after power-down release, 10 % of full-scale light at gain 1
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* A tenth of full-scale light, gain 1, power-down release at 1 us
.param cpd = 20f
.param iphoto = 52.5p
.param tsupply = 0
.param clock = 1
.param tpd = 1.0u
.param gain = 0
.param tgain = 1
.csparam expected_gain = {1 + 3 * gain}

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL) v(VDD) v(xdut.SHR) v(xdut.SHS)
tran 2n 11.9u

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
meas tran tshr_rise when v(xdut.SHR)=$&halfa rise=last
meas tran hold_r_start find v(HOLD_R) at=$&tshr_rise
meas tran hold_r find v(HOLD_R) at=$&tread
meas tran hold_s find v(HOLD_S) at=$&tread

* CDS output against the gain times the column swing
let col_swing_mv = (col_reset - col_signal) * 1e3
let cds_mv = (hold_r - hold_s) * 1e3
let cds_error_pct = 100 * abs(cds_mv - expected_gain * col_swing_mv) / (expected_gain * col_swing_mv)
print col_swing_mv
print cds_mv
print cds_error_pct
.endc
.end
