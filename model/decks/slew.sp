* Slew run: OUTB's peak current into the hold pair, and the pair's capacitance
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options method=gear reltol=1e-4
.options rshunt=1e12
.include inputs.inc

* Supply and static controls, gain 4, awake
vdd  VDD 0 {vdd}
vhi  HI 0 {vdd}
vlo  LO 0 0
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5

* INP overdriven by twice the gain-4 full-scale step, 1 ns edge
vinp INP 0 pwl(0 1.8 0.2u 1.8 0.201u {1.8-overdrive})
xcore  VDD 0 VCLAMP INP INM INM OUTA OUTB VBN HI LO HI LO oma_core
cw_inm INM 0 1f
cw_outb OUTB 0 10f
cw_vbn VBN 0 10f

* Hold pair in the SHS state behind a current sense
vsense OUTB OUTB_S 0
xsh    OUTB_S HOLD_R HOLD_S LO HI HI LO VDD 0 sample_hold
chr    HOLD_R 0 0.5p
chs    HOLD_S 0 0.5p
cw_hr  HOLD_R 0 10f
cw_hs  HOLD_S 0 10f

* A copy of the load, for its capacitance
vload load_in 0 dc 1.3 ac 1
xshc   load_in HOLD_RC HOLD_SC LO HI HI LO VDD 0 sample_hold
chrc   HOLD_RC 0 0.5p
chsc   HOLD_SC 0 0.5p
cwc_hr HOLD_RC 0 10f
cwc_hs HOLD_SC 0 10f
cwc_in load_in 0 10f
.ic v(HOLD_R)=1.8 v(HOLD_S)=1.8

.control
set num_threads=1
op
let outb_v = v(outb)
print outb_v

* Load capacitance at 100 kHz, the wire included
ac lin 3 50k 150k
let load_admittance = -i(vload)
let c_load_ff = 1e15 * imag(load_admittance[1]) / (2 * pi * 100e3)
print c_load_ff

* Peak current while the output moves
tran 1n 0.6u
let load_current = abs(i(vsense))
meas tran peak_current max load_current from=0.2u to=0.6u
meas tran outb_start find v(OUTB) at=0.2u
meas tran outb_end find v(OUTB) at=0.59u
.endc
.end
