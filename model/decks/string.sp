* String run: feedback tap over OUTA through the loop string and its switches
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4
.options rshunt=1e12
.include inputs.inc

* Supply and static controls, gain from g4, amplifier asleep
vdd  VDD 0 {vdd}
vhi  HI 0 {vdd}
vlo  LO 0 0
vga  GA 0 {g4*vdd}
vgb  GB 0 {(1-g4)*vdd}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5
vinp INP 0 1.8

* OUTA forced from VCLAMP down by the output step
* Asleep, the output devices are off, so the source sees the string alone
* and the tap carries no current but the input gates' leakage.
vouta OUTA 0 1.8
xcore VDD 0 VCLAMP INP INM INM OUTA OUTB VBN LO HI GA GB oma_core
cw_inm INM 0 1f

.control
set num_threads=1
dc vouta $&outa_low $&outa_high $&outa_step
let fb = v(inm)
let outa = v(outa)
let last = length(fb) - 1
let fb_low = fb[0]
let fb_high = fb[last]
let outa_low_v = outa[0]
let outa_high_v = outa[last]
print fb_low fb_high outa_low_v outa_high_v
.endc
.end
