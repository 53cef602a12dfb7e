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

.include $ROOT/model/decks/loop_stage.inc

* INP sits vin from VCLAMP, which puts the outputs at the level of a read
* The transfer case drives it.
.if (kind == 7)
vclr VREF 0 dc {1.8+vin} ac 1
.else
vclr VREF 0 dc {1.8+vin}
.endif

* Each case gives the result as V(NUM)/V(DEN)
* The cases run one at a time, because with all stages in one circuit the
* operating point needed a transient at fast_hot and took minutes.
.if (kind == 1)
* Loop gain, -V(NUM)/V(DEN) with the test signal between INM and FB
xs VDD COL DEN NUM OUTA OUTB GA GB HI LO HI LO VREF loop_stage
vt DEN NUM dc 0 ac 1
.elseif (kind == 3)
* OUTA impedance in closed loop
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO VREF loop_stage
iz 0 OUTA dc 0 ac 1
enum NUM 0 OUTA 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 4)
* OUTB impedance with the loop closed, as in a read
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO VREF loop_stage
iz 0 OUTB dc 0 ac 1
enum NUM 0 OUTB 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 5)
* Loop string with the amplifier asleep
xs VDD COL INM INM OUTA OUTB GA GB LO HI HI LO VREF loop_stage
iz 0 OUTA dc 0 ac 1
enum NUM 0 OUTA 0 1
vden DEN 0 dc 0 ac 1
.elseif (kind == 6)
* Replica string with the amplifier asleep
xs VDD COL INM INM OUTA OUTB GA GB LO HI HI LO VREF loop_stage
iz 0 OUTB dc 0 ac 1
enum NUM 0 OUTB 0 1
vden DEN 0 dc 0 ac 1
.else
* OUTB against OUTA in closed loop, INP driven through the clamp
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO VREF loop_stage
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
