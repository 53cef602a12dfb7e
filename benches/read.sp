* Read bench: power-down release, photodiode reset, first complete read at gain 4
.include $ROOT/spice/readout_channel.spice
.include $ROOT/spice/read_sequencer_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Photodiode model, full-scale light at tt
.param cpd = 20f
.param iphoto = 0.512n

* Supplies and clamp reference, ramped together from 0
vdd  VDD  0 pwl(0 0 0.5u {vdd})
vddl VDDL 0 pwl(0 0 0.5u {vddl})
vcl  vcl_src 0 pwl(0 0 0.5u 1.8)
rcl  vcl_src VCLAMP 5

* Clock, power-down release at 1 us, gain 4
vclk clk_s 0 pulse(0 {vddl} 0.6u 1n 1n 24n 50n)
vpd  pd_s  0 pwl(0 0 0.5u {vddl} 1.0u {vddl} 1.001u 0)
vgn  gn_s  0 pwl(0 0 0.5u {vddl})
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
save v(COL) v(HOLD_R) v(HOLD_S) v(VALID) v(VDDL) v(VDD) i(vdd) v(xdut.SHR) v(xdut.SHS) v(xdut.EN)
tran 2n 11.9u

* Sample edges of the first complete read
meas tran vlogic find v(VDDL) at=1u
meas tran vsupply find v(VDD) at=1u
let half = vlogic / 2
let halfa = vsupply / 2
meas tran tvalid when v(VALID)=$&half rise=1
meas tran tshr when v(xdut.SHR)=$&halfa fall=1
meas tran tshs when v(xdut.SHS)=$&halfa fall=1
meas tran col_reset find v(COL) at=$&tshr
meas tran col_signal find v(COL) at=$&tshs
let tread = tvalid + 20n
meas tran hold_r find v(HOLD_R) at=$&tread
meas tran hold_s find v(HOLD_S) at=$&tread

* CDS output against four times the column swing
let col_swing_mv = (col_reset - col_signal) * 1e3
let cds_mv = (hold_r - hold_s) * 1e3
let cds_error_pct = 100 * abs(cds_mv - 4 * col_swing_mv) / (4 * col_swing_mv)
print col_swing_mv
print cds_mv
print cds_error_pct

* Mean VDD current over the read, EN rise to EN fall
meas tran ten_rise when v(xdut.EN)=$&halfa rise=last
meas tran ten_fall when v(xdut.EN)=$&halfa fall=last
meas tran ivdd avg i(vdd) from=$&ten_rise to=$&ten_fall
let supply_ua = abs(ivdd) * 1e6
let read_us = (ten_fall - ten_rise) * 1e6
print read_us
print supply_ua
.endc
.end
