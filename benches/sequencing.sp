* Sequencing bench: VCLAMP up 10 us before VDD and VDDL, then the first read at gain 4
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* VCLAMP reaches 1.8 V at 0.5 us, VDD and VDDL ramp from 10.5 us
* Full-scale light at tt, gain 4, power-down release 1 us after the ramp starts
.param cpd = 20f
.param iphoto = 0.525n
.param tsupply = 10.5u
.param clock = 1
.param tpd = 11.5u
.param gain = 1
.param tgain = 1
.csparam expected_gain = {1 + 3 * gain}
.csparam supply_start = {tsupply}

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL) v(VDD) i(vdd) i(vcl) v(xdut.SHR) v(xdut.SHS)
tran 2n 22.4u

* Currents while VCLAMP is up and VDD is at 0
* Both figures are the currents that the sources deliver, so a negative VDD
* figure is current that VCLAMP pushes into the VDD rail.
let early_from = supply_start - 9u
let early_to = supply_start - 0.5u
meas tran ivclamp_early avg i(vcl) from=$&early_from to=$&early_to
meas tran ivdd_early avg i(vdd) from=$&early_from to=$&early_to
let vclamp_early_ua = -ivclamp_early * 1e6
let vdd_early_ua = -ivdd_early * 1e6
print vclamp_early_ua
print vdd_early_ua

* Sample edges of the first complete read
let supply_up = supply_start + 1u
meas tran vlogic find v(VDDL) at=$&supply_up
meas tran vsupply find v(VDD) at=$&supply_up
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
.endc
.end
