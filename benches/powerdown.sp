Power-down current, clock stopped
.include $ROOT/spice/readout_channel.spice
.include $ROOT/build/read_sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Photodiode model
.param cpd = 10f
.param iphoto = 20p

* Ramp the supplies and clamp reference together
* The whole channel has no operating point of its own with the supplies up, so the run starts from zero.
vdd  VDD  0 pwl(0 0 0.5u {vdd})
vddl VDDL 0 pwl(0 0 0.5u {vddl})
vcl  vcl_src 0 pwl(0 0 0.5u 1.8)
rcl  vcl_src VCLAMP 5

* Hold power-down with the logic supply, clock stopped low
vclk clk_s 0 0
vpd  pd_s  0 pwl(0 0 0.5u {vddl})
vgn  gn_s  0 0
rclk clk_s CLK 50
rpd  pd_s  PD 1k
rgn  gn_s  GAIN 1k

* Photodiode, column wire and ADC loads
cpd  PHOTO 0 {cpd}
iph  PHOTO 0 {iphoto}
ccol COL 0 2p
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p
cval VALID 0 20f

xdut VDD 0 VDDL CLK PD GAIN VCLAMP PHOTO COL HOLD_R HOLD_S VALID readout_channel

.control
set num_threads=1
save i(vdd) i(vddl) i(vcl)
tran 5n 4u

* Average the settled supply currents
* An operating point alone can leave a latch at its metastable point, so the average comes from the last microsecond.
meas tran i_vdd avg i(vdd) from=3u to=4u
meas tran i_vddl avg i(vddl) from=3u to=4u
meas tran i_vclamp avg i(vcl) from=3u to=4u
let vdd_na = abs(i_vdd) * 1e9
let vddl_na = abs(i_vddl) * 1e9
let vclamp_na = abs(i_vclamp) * 1e9
let supply_ua = (abs(i_vdd) + abs(i_vddl)) * 1e6
echo "vdd_na = $&vdd_na"
echo "vddl_na = $&vddl_na"
echo "vclamp_na = $&vclamp_na"
echo "supply_ua = $&supply_ua"
.endc
.end
