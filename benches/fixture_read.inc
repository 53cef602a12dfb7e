* Read fixture
.include $ROOT/benches/photodiode.inc

* Supplies and clamp reference
* VDD and VDDL ramp from tsupply, VCLAMP from 0, each over 0.5 us.
vdd  VDD  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vdd})
vddl VDDL 0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vddl})
vcl  vcl_src 0 pwl(0 0 0.5u 1.8)
rcl  vcl_src VCLAMP 5

* Clock, power-down release at tpd, gain until tgain
vclk clk_s 0 pulse(0 {clock*vddl} {tsupply+0.6u} 1n 1n 24n 50n)
vpd  pd_s  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {vddl} {tpd} {vddl} {tpd+1n} 0)
vgn  gn_s  0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {gain*vddl} {tgain} {gain*vddl} {tgain+10n} 0)
rclk clk_s CLK 50
rpd  pd_s  PD 1k
rgn  gn_s  GAIN 1k

* Photodiode, column wire and ADC loads
xpd  PHOTO 0 photodiode cpd={cpd}
iph  PHOTO 0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {iphoto})
ccol COL 0 2p
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p
cval VALID 0 20f

xdut VDD 0 VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID readout_channel
