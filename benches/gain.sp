* Gain bench: CDS gain from two column levels at gains 1 and 4
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param g4 = 1
.param dcol = 0.05
.param vreset = 1.0

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* Column line: reset level, then the signal step at the transfer edge
vcol col_src 0 pwl(0 {vreset} 3.0u {vreset} 3.02u {vreset-dcol})
rcol col_src COL 10k
ccol COL 0 2p

* ADC loads
chr HOLD_R 0 0.5p
chs HOLD_S 0 0.5p

* Start the hold capacitors at the clamp level. With both switches open they
* have no DC path, and the operating point would be singular.
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

* Sequence, cycle 0 at 0.1 us
ven  en_s  0 pwl(0 0 0.1u 0 0.101u {vddl})
vcla cl_s  0 pwl(0 {vddl} 2.1u {vddl} 2.101u 0)
vshr shr_s 0 pwl(0 0 2.15u 0 2.151u {vddl} 2.95u {vddl} 2.951u 0)
vshs shs_s 0 pwl(0 0 3.05u 0 3.051u {vddl} 5.0u {vddl} 5.001u 0)
vg4  g4_s  0 {g4*vddl}
ren  en_s  EN_L 1k
rcla cl_s  CLAMP_L 1k
rshr shr_s SHR_L 1k
rshs shs_s SHS_L 1k
rg4  g4_s  G4_L 1k
rsel SEL_L 0 1k
rrst RST_L 0 1k
rtx  TX_L  0 1k

xctl VDD 0 VDDL EN_L SEL_L RST_L TX_L CLAMP_L SHR_L SHS_L G4_L
+ EN ENB SEL SELB RST RSTB TX TXB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_controls
xana VDD 0 VCLAMP COL HOLD_R HOLD_S VBN
+ EN ENB CLAMP CLAMPB SHR SHRB SHS SHSB G4 G4B channel_analog

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S)

* Gain 4, small and large step
alterparam g4 = 1
alterparam dcol = 0.05
reset
tran 2n 5.1u
meas tran col_reset find v(COL) at=2.95u
meas tran col_signal find v(COL) at=5.0u
meas tran hold_r find v(HOLD_R) at=5.1u
meas tran hold_s find v(HOLD_S) at=5.1u
let swing_in = col_reset - col_signal
let swing_out = hold_r - hold_s
set g4a_in = $&swing_in
set g4a_out = $&swing_out
alterparam dcol = 0.25
reset
tran 2n 5.1u
meas tran col_reset find v(COL) at=2.95u
meas tran col_signal find v(COL) at=5.0u
meas tran hold_r find v(HOLD_R) at=5.1u
meas tran hold_s find v(HOLD_S) at=5.1u
let swing_in = col_reset - col_signal
let swing_out = hold_r - hold_s
set g4b_in = $&swing_in
set g4b_out = $&swing_out

* Gain 1, small and large step
alterparam g4 = 0
alterparam dcol = 0.1
reset
tran 2n 5.1u
meas tran col_reset find v(COL) at=2.95u
meas tran col_signal find v(COL) at=5.0u
meas tran hold_r find v(HOLD_R) at=5.1u
meas tran hold_s find v(HOLD_S) at=5.1u
let swing_in = col_reset - col_signal
let swing_out = hold_r - hold_s
set g1a_in = $&swing_in
set g1a_out = $&swing_out
alterparam dcol = 0.5
reset
tran 2n 5.1u
meas tran col_reset find v(COL) at=2.95u
meas tran col_signal find v(COL) at=5.0u
meas tran hold_r find v(HOLD_R) at=5.1u
meas tran hold_s find v(HOLD_S) at=5.1u
let swing_in = col_reset - col_signal
let swing_out = hold_r - hold_s
set g1b_in = $&swing_in
set g1b_out = $&swing_out

* Slopes between the two levels
let gain_g4 = ($g4b_out - $g4a_out) / ($g4b_in - $g4a_in)
let gain_g1 = ($g1b_out - $g1a_out) / ($g1b_in - $g1a_in)
let error_g4_pct = 100 * abs(gain_g4 / 4 - 1)
let error_g1_pct = 100 * abs(gain_g1 - 1)
print gain_g4
print gain_g1
print error_g4_pct
print error_g1_pct
.endc
.end
