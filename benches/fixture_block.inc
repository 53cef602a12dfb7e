* Block fixture

* Supplies and clamp reference
vdd  VDD  0 {vdd}
vddl VDDL 0 {vddl}
vcl  vcl_src 0 1.8
.param rclamp = 5
rcl  vcl_src VCLAMP {rclamp}

* Column line, stepping by dcol at tcol
vcol col_src 0 pwl(0 {vreset} {col_step} {vreset} {col_step+20n} {vreset-dcol})
rcol col_src COL 10k
ccol COL 0 2p

* ADC loads
chr HOLD_R 0 0.5p
chs HOLD_S 0 0.5p

* Start the hold capacitors at the clamp level. With both switches open they
* have no DC path, and the operating point would be singular.
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

* Give every node 1 Tohm to ground
* Without it some mismatch draws at slow_cold find no operating point.
.options rshunt=1e12

* Control drive with 1 ns edges
ven  en_s  0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vddl})
vcla cl_s  0 pwl(0 {vddl} {clamp_fall} {vddl} {clamp_fall+1n} 0)
vshr shr_s 0 pwl(0 0 {shr_rise} 0 {shr_rise+1n} {vddl} {shr_fall} {vddl} {shr_fall+1n} 0)
vshs shs_s 0 pwl(0 0 {shs_rise} 0 {shs_rise+1n} {vddl} {shs_fall} {vddl} {shs_fall+1n} 0)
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

* Column source on VBN, its next stage
* It sits on a column of its own, held near the reset level through 10 kohm,
* so that its 10 uA does not move the driven column.
vload load_src 0 {vreset}
rload load_src COL_LOAD 10k
cload COL_LOAD 0 2p
xload VDD 0 COL_LOAD VBN EN ENB RST TX CLAMP COL_LOAD column_source
