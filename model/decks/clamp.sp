* Clamp run: clamp capacitor and INP's load with the amplifier in closed loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4
.options rshunt=1e12
.include inputs.inc

* Supply and static controls, gain from g4
vdd  VDD 0 {vdd}
vhi  HI 0 {vdd}
vlo  LO 0 0
vga  GA 0 {g4*vdd}
vgb  GB 0 {(1-g4)*vdd}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* Column held by a source, clamp open, INP driven at the read's level
* The column source carries the clamp capacitor's current alone, and the
* INP source carries that and the current into the amplifier's input and
* the clamp switch.
vcol COL 0 1.0
vinp INP 0 dc {1.8+vin} ac 1
xclamp COL INP VCLAMP LO HI VDD 0 input_clamp
xcore  VDD 0 VCLAMP INP INM INM OUTA OUTB VBN HI LO GA GB oma_core
xsh    OUTB HOLD_R HOLD_S LO HI HI LO VDD 0 sample_hold
chr    HOLD_R 0 0.5p
chs    HOLD_S 0 0.5p
cw_inp INP 0 2f
cw_inm INM 0 1f
cw_outb OUTB 0 10f
cw_hr  HOLD_R 0 10f
cw_hs  HOLD_S 0 10f
cw_vbn VBN 0 10f

.control
set num_threads=1
op
let outa_v = v(outa)
let vclamp_v = v(vclamp)
let vbn_v = v(vbn)
print outa_v vclamp_v vbn_v

* Capacitances at 100 kHz, well inside the loop's bandwidth
ac lin 3 50k 150k
let omega = 2 * pi * 100e3
let clamp_current = i(vcol)
let input_current = -i(vinp)
let c_clamp_ff = 1e15 * imag(clamp_current[1]) / omega
let c_input_ff = 1e15 * imag(input_current[1]) / omega
print c_clamp_ff c_input_ff
.endc
.end
