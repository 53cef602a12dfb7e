* Step bench: 250 mV column step at gain 4, settling of the held output
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vreset = 1.0
.param dcol = 0.25

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* Column line with the input step at 3.0 us
vcol col_src 0 pwl(0 {vreset} 3.0u {vreset} 3.02u {vreset-dcol})
rcol col_src COL 10k
ccol COL 0 2p

* ADC loads
chr HOLD_R 0 0.5p
chs HOLD_S 0 0.5p

* Start the hold capacitors at the clamp level. With both switches open they
* have no DC path, and the operating point would be singular.
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

* Awake at gain 4, clamp opened, SHS closed through the step
ven  en_s  0 pwl(0 0 0.1u 0 0.101u {vddl})
vcla cl_s  0 pwl(0 {vddl} 2.1u {vddl} 2.101u 0)
vshs shs_s 0 pwl(0 0 2.15u 0 2.151u {vddl})
ren  en_s  EN_L 1k
rcla cl_s  CLAMP_L 1k
rshs shs_s SHS_L 1k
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
save v(HOLD_S)
tran 1n 6u

* Settling to 0.1% of the step, from the start of the column edge
meas tran vbefore find v(HOLD_S) at=2.99u
meas tran vafter find v(HOLD_S) at=6u
let tolerance = 0.001 * abs(vafter - vbefore)
let deviation = abs(v(HOLD_S) - vafter)
meas tran tlast when deviation=$&tolerance cross=last
let step_v = abs(vafter - vbefore)
let settle_us = (tlast - 3.0u) * 1e6
print step_v
print settle_us
.endc
.end
