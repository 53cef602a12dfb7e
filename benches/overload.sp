* Overload bench: two reads at ten times full-scale light, gain 4 then gain 1
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* Ten times full-scale light, power-down release at 1 us
* The sequencer takes GAIN at each wake, so the second read runs at gain 1.
.param cpd = 20f
.param iphoto = 12.9n
.param tsupply = 0
.param clock = 1
.param tpd = 1.0u
.param gain = 1
.param tgain = 13u

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12

.control
set num_threads=1
save v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL)
tran 2n 21.2u

* Held CDS outputs at the end of each read
meas tran vlogic find v(VDDL) at=1u
let half = vlogic / 2
meas tran tvalid_g4 when v(VALID)=$&half rise=1
meas tran tvalid_g1 when v(VALID)=$&half rise=2
let tread_g4 = tvalid_g4 + 20n
let tread_g1 = tvalid_g1 + 20n
meas tran hold_r_g4 find v(HOLD_R) at=$&tread_g4
meas tran hold_s_g4 find v(HOLD_S) at=$&tread_g4
meas tran hold_r_g1 find v(HOLD_R) at=$&tread_g1
meas tran hold_s_g1 find v(HOLD_S) at=$&tread_g1
let cds_g4_mv = (hold_r_g4 - hold_s_g4) * 1e3
let cds_g1_mv = (hold_r_g1 - hold_s_g1) * 1e3
print cds_g4_mv
print cds_g1_mv
.endc
.end
