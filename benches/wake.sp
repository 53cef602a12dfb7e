* Wake bench: EN rises with a mid-scale input held on the clamp, gain 4
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vreset = 1.0
.param dcol = 0.125

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* Column moves by half of full scale while the amplifier sleeps
vcol col_src 0 pwl(0 {vreset} 1.0u {vreset} 1.02u {vreset-dcol})
rcol col_src COL 10k
ccol COL 0 2p

* ADC loads
chr HOLD_R 0 0.5p
chs HOLD_S 0 0.5p

* Start the hold capacitors at the clamp level. With both switches open they
* have no DC path, and the operating point would be singular.
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

* Clamp opens at 0.5 us, SHS closed from 0.2 us, EN rises at 2.0 us
vcla cl_s  0 pwl(0 {vddl} 0.5u {vddl} 0.501u 0)
vshs shs_s 0 pwl(0 0 0.2u 0 0.201u {vddl})
ven  en_s  0 pwl(0 0 2.0u 0 2.001u {vddl})
rcla cl_s  CLAMP_L 1k
rshs shs_s SHS_L 1k
ren  en_s  EN_L 1k
rg4  VDDL  G4_L 1k
rshr SHR_L 0 1k
rsel SEL_L 0 1k
rrst RST_L 0 1k
rtx  TX_L  0 1k

xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xana VDD 0 VCLAMP COL HOLD_R HOLD_S VBN
+ EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_analog

.control
set num_threads=1
save v(HOLD_S) v(EN) v(VCLAMP) v(VDD)
tran 1n 7u

* Time from the EN edge to 0.1% of the final held signal
meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
meas tran ten when v(EN)=$&half rise=1
meas tran vfinal find v(HOLD_S) at=7u
meas tran vref find v(VCLAMP) at=7u
let tolerance = 0.001 * abs(vfinal - vref)
let deviation = abs(v(HOLD_S) - vfinal)
meas tran tlast when deviation=$&tolerance cross=last
let signal_v = abs(vfinal - vref)
let time_us = (tlast - ten) * 1e6
print signal_v
print time_us
.endc
.end
