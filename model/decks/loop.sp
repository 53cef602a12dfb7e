* Loop run: loop gain, an output impedance or the output transfer, one case a run
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4

* HOLD_R has no DC path with SHR open
.options rshunt=1e12
.include inputs.inc

* Supply and static controls, gain from g4
vdd  VDD 0 {vdd}
vhi  HI 0 {vdd}
vlo  LO 0 0
vga  GA 0 {g4*vdd}
vgb  GB 0 {(1-g4)*vdd}

* Column held at its reset level through the column wire
vcol col_src 0 1.0
rcol col_src COL 10k
ccol COL 0 2p

* One amplifier stage of the channel with SHS closed and SHR open
* The clamp holds INP at a 1.8 V source of its own, because the string
* current in the 5 ohm source would otherwise reach INP and close a second
* loop. A floating INP held through 1 Gohm left the output at its lower rail
* at fast_hot.
.subckt loop_stage VDD COL INM FB OUTA OUTB G4 G4B EN ENB HI LO params: drive=0
vcl    vcl_src 0 1.8
rcl    vcl_src VCLAMP 5
* INP sits vin from VCLAMP, which puts the outputs at the level of a read
vclr   VREF 0 dc {1.8+vin} ac {drive}
xclamp COL INP VREF HI LO VDD 0 input_clamp
xcore  VDD 0 VCLAMP INP INM FB OUTA OUTB VBN EN ENB G4 G4B oma_core
xsh    OUTB HOLD_R HOLD_S LO HI HI LO VDD 0 sample_hold
chr    HOLD_R 0 0.5p
chs    HOLD_S 0 0.5p
cw_inp INP 0 2f
cw_inm INM 0 1f
cw_outb OUTB 0 10f
cw_hr  HOLD_R 0 10f
cw_hs  HOLD_S 0 10f
cw_vbn VBN 0 10f
.ends loop_stage

* Each case gives the result as V(NUM)/V(DEN)
* The cases run one at a time, because with all stages in one circuit the
* operating point needed a transient at fast_hot and took minutes.
.if (kind == 1)
* Loop gain, -V(NUM)/V(DEN) with the test signal between INM and FB
xs VDD COL DEN NUM OUTA OUTB GA GB HI LO HI LO loop_stage
vt DEN NUM dc 0 ac 1
.elseif (kind == 3)
* OUTA impedance in closed loop
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO loop_stage
iz 0 OUTA dc 0 ac 1
enum NUM 0 OUTA 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 4)
* OUTB impedance with the loop closed, as in a read
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO loop_stage
iz 0 OUTB dc 0 ac 1
enum NUM 0 OUTB 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 5)
* Loop string with the amplifier asleep
xs VDD COL INM INM OUTA OUTB GA GB LO HI HI LO loop_stage
iz 0 OUTA dc 0 ac 1
enum NUM 0 OUTA 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 6)
* Replica string with the amplifier asleep
xs VDD COL INM INM OUTA OUTB GA GB LO HI HI LO loop_stage
iz 0 OUTB dc 0 ac 1
enum NUM 0 OUTB 0 1
vden DEN 0 dc 0 ac 1
.else
* OUTB against OUTA in closed loop, INP driven through the clamp
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO loop_stage drive=1
enum NUM 0 OUTB 0 1
eden DEN 0 OUTA 0 1
.endif

.control
set num_threads=1
op
let outa_v = v(outa)
let outb_v = v(outb)
let vclamp_v = v(xs.vclamp)
let vbn_v = v(xs.vbn)
print outa_v
print outb_v
print vclamp_v
print vbn_v
ac dec 10 10 1g
let ratio = v(num)/v(den)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt ratio_re ratio_im
.endc
.end
