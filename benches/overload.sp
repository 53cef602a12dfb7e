* Overload bench: two reads at ten times full-scale light, gain 4 then gain 1
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Photodiode model, ten times full-scale light
.param cpd = 20f
.param iphoto = 5n

* Supplies and clamp reference, ramped together from 0
vdd  VDD  0 pwl(0 0 0.5u {vdd})
vddl VDDL 0 pwl(0 0 0.5u {vddl})
vcl  vcl_src 0 pwl(0 0 0.5u 1.8)
rcl  vcl_src VCLAMP 5

* Clock, power-down release at 1 us, gain 4 then gain 1
vclk clk_s 0 pulse(0 {vddl} 0.6u 1n 1n 24n 50n)
vpd  pd_s  0 pwl(0 0 0.5u {vddl} 1.0u {vddl} 1.001u 0)
* The sequencer takes GAIN at each wake, so the second read runs at gain 1
vgn  gn_s  0 pwl(0 0 0.5u {vddl} 13u {vddl} 13.01u 0)
rclk clk_s CLK 50
rpd  pd_s  PD 1k
rgn  gn_s  GAIN 1k

* Photodiode, column wire and ADC loads
cpd  PHOTO 0 {cpd}
iph  PHOTO 0 pwl(0 0 0.5u {iphoto})
ccol COL 0 2p
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p

* Give nodes that have no DC path at the start (hold capacitors, INP before
* the sequencer's first event) 1 Tohm to ground, so the operating point exists.
.options rshunt=1e12
cval VALID 0 20f

xdut VDD 0 VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID readout_channel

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
