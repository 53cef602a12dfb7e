* Overload bench: ten times each gain's full scale, then a hundredfold light
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_read.inc

* Lights at ten times the tt full scales, power-down release at 1 us
* The sequencer takes GAIN at each wake, so the second and third reads run at
* gain 1. The fixture's light is the first read's, and a second source adds
* the rest for the later reads.
.param cpd = 20f
.param iphoto = 5.25n
.param iphoto_g1 = 10.55n
.param iphoto_100x = 52.5n
.param tsupply = 0
.param clock = 1
.param tpd = 1.0u
.param gain = 1
.param tgain = 13u
.csparam iphoto_na = {iphoto * 1e9}

* Raise the light as VALID rises after each held read
* VALID rises at cycle 99, after SHS has opened and before TX resets the
* photodiode, so each read integrates one light from its start. The time
* terms hold each light once VALID falls at cycle 41 of the next read (about
* 18.2 us) and keep the third light off until the second read's VALID.
bvh  VALID_HIGH 0 v = 1 / (1 + exp(({vddl/2} - v(VALID)) / 20m))
blm  LIGHT_MORE 0 v = {(iphoto_g1 - iphoto) * 1e9} * max(v(VALID_HIGH), time > 12u ? 1 : 0)
+ + {(iphoto_100x - iphoto_g1) * 1e9} * max(v(VALID_HIGH) * (time > 20u ? 1 : 0), time > 22u ? 1 : 0)
bmore PHOTO 0 i = 1n * v(LIGHT_MORE)

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12

.control
set num_threads=1
save v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL) v(PHOTO) v(xdut.xpix.FD) v(LIGHT_MORE)
tran 2n 31.2u

* Held CDS outputs at the end of the first two reads
meas tran vlogic find v(VDDL) at=1u
let half = vlogic / 2
meas tran tvalid_g4 when v(VALID)=$&half rise=1
meas tran tvalid_g1 when v(VALID)=$&half rise=2
meas tran tvalid_100x when v(VALID)=$&half rise=3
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

* Print each read's light, 3 us before its VALID, in its integration
let tlit_g4 = tvalid_g4 - 3u
let tlit_g1 = tvalid_g1 - 3u
let tlit_100x = tvalid_100x - 3u
meas tran more_g4 find v(LIGHT_MORE) at=$&tlit_g4
meas tran more_g1 find v(LIGHT_MORE) at=$&tlit_g1
meas tran more_100x find v(LIGHT_MORE) at=$&tlit_100x
let light_g4_na = iphoto_na + more_g4
let light_g1_na = iphoto_na + more_g1
let light_100x_na = iphoto_na + more_100x
print light_g4_na
print light_g1_na
print light_100x_na

* Lowest photodiode and FD in the third read
* The window runs from the second read's VALID, where the hundredfold light
* starts, to the third read's, after its signal is held.
meas tran photo_min_100x_v min v(PHOTO) from=$&tvalid_g1 to=$&tvalid_100x
meas tran fd_min_100x_v min v(xdut.xpix.FD) from=$&tvalid_g1 to=$&tvalid_100x
meas tran photo_min_g1_v min v(PHOTO) from=$&tvalid_g4 to=$&tvalid_g1
meas tran fd_min_g1_v min v(xdut.xpix.FD) from=$&tvalid_g4 to=$&tvalid_g1
print photo_min_100x_v
print fd_min_100x_v
.endc
.end
