* Static run: OUTB against INP across each gain's output range, SHS state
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

* Column held at its reset level through the column wire
vcol col_src 0 1.0
rcol col_src COL 10k
ccol COL 0 2p

* INP swept through the clamp from above VCLAMP to below the range's end
.include $ROOT/model/decks/loop_stage.inc
vclr VREF 0 1.8
xs VDD COL INM INM OUTA OUTB GA GB HI LO HI LO VREF loop_stage

.control
set num_threads=1
dc vclr $&vref_low $&vref_high $&vref_step
let inp = v(xs.inp)
let outb = v(outb)
set wr_singlescale
set wr_vecnames
wrdata static.txt inp outb
.endc
.end
