Level shifter delay and power-up state
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vdd_level = {vdd}
.csparam vddl_level = {vddl}

* Delay case from a kit buffer
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vin in_source 0 pulse(0 {vddl} 50n 0.5n 0.5n 100n 200n)
rin in_source in_drive 100
xdrive in in_drive vddl 0 sg13g2_buf_1
xshift vdd vddl 0 in out outb level_shifter
cout out 0 200f
coutb outb 0 200f

* Power-up cases, VDD ramps with VDDL at 0
vramp_fast vdd_fast 0 pwl(0 0 100n {vdd})
vramp_slow vdd_slow 0 pwl(0 0 20u {vdd})
xdrive_fast in_fast 0 0 0 sg13g2_buf_1
xdrive_slow in_slow 0 0 0 sg13g2_buf_1
xshift_fast vdd_fast 0 0 in_fast out_fast outb_fast level_shifter
xshift_slow vdd_slow 0 0 in_slow out_slow outb_slow level_shifter
cout_fast out_fast 0 200f
coutb_fast outb_fast 0 200f
cout_slow out_slow 0 200f
coutb_slow outb_slow 0 200f

.control
set num_threads=1
save in out outb out_fast outb_fast out_slow outb_slow
tran 0.05n 22u 0 2n

* Measure the four edges at half supply
let in_half = vddl_level / 2
let out_half = vdd_level / 2
meas tran out_rise trig v(in) val=$&in_half rise=1 targ v(out) val=$&out_half rise=1
meas tran out_fall trig v(in) val=$&in_half fall=1 targ v(out) val=$&out_half fall=1
meas tran outb_fall trig v(in) val=$&in_half rise=1 targ v(outb) val=$&out_half fall=1
meas tran outb_rise trig v(in) val=$&in_half fall=1 targ v(outb) val=$&out_half rise=1
let delay_ns = 1e9 * max(max(out_rise, out_fall), max(outb_rise, outb_fall))
echo "delay_ns = $&delay_ns"

* Check the state after each ramp
meas tran out_fast_end find v(out_fast) at=21.9u
meas tran outb_fast_end find v(outb_fast) at=21.9u
meas tran out_slow_end find v(out_slow) at=21.9u
meas tran outb_slow_end find v(outb_slow) at=21.9u
let sleep_fast = (out_fast_end lt 0.1 * vdd_level) and (outb_fast_end gt 0.9 * vdd_level)
let sleep_slow = (out_slow_end lt 0.1 * vdd_level) and (outb_slow_end gt 0.9 * vdd_level)
let powerup_ok = sleep_fast and sleep_slow
echo "powerup_ok = $&powerup_ok"
.endc
.end
