* Read fixture
.include $ROOT/benches/photodiode.inc

* Supplies and clamp reference
* VDD and VDDL ramp from tsupply over 0.5 us.
vdd  VDD  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vdd})
vddl VDDL 0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vddl})

* Clock, power-down release at tpd, gain until tgain
vclk clk_s 0 pulse(0 {clock*vddl} {tsupply+0.6u} 1n 1n 24n 50n)
vpd  pd_s  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vddl} {tpd} {vddl} {tpd+1n} 0)
vgn  gn_s  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {gain*vddl} {tgain} {gain*vddl} {tgain+10n} 0)
rclk clk_s CLK 50
rpd  pd_s  PD 1k
rgn  gn_s  GAIN 1k

* Clamp reference, photodiode, column wire and ADC loads
.include $ROOT/benches/fixture_read_loads.inc
cval VALID 0 20f

xdut VDD 0 VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID readout_channel
