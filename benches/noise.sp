* Noise bench: CDS noise at gain 4 from .noise at the SHS operating point
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_noise.inc
.include $ROOT/benches/fixture_capacitance.inc

.control
set num_threads=1

* Check the operating point
* The figure is voided by a failed measure unless OUTB sits within 0.2 V of
* VCLAMP and follows four times the offset of INP within 20 mV.
dc vcl 1.79 1.81 0.01
meas dc vclamp_v find v(VCLAMP) at=1.8
meas dc inp_v find v(xana.INP) at=1.8
meas dc outa_v find v(xana.OUTA) at=1.8
meas dc outb_v find v(xana.OUTB) at=1.8
meas dc fd_v find v(xpix.FD) at=1.8
meas dc col_v find v(COL) at=1.8
meas dc temperature_c find v(temper_c) at=1.8
let outb_offset_mv = (outb_v - vclamp_v) * 1e3
let inp_offset_mv = (inp_v - vclamp_v) * 1e3
let gain_offset_mv = outb_offset_mv - 4 * inp_offset_mv
let linear = (abs(outb_offset_mv) lt 200) and (abs(gain_offset_mv) lt 20)
let probe = 1.8 + 10 * (1 - linear)
meas dc linear_check find v(xana.OUTB) at=$&probe
print inp_v outa_v outb_v fd_v col_v
print outb_offset_mv inp_offset_mv gain_offset_mv

* Measure the gain from the column to HOLD_S
* An AC current into COL gives the transfer from the column, the node that
* the noise is referred to, in the same SHS state. The vcl sweep above moves
* the reference and INP together, so its slope is not this gain. 10 kHz lies
* on the flat part of the transfer, far above the 40 Hz corner of the INP
* resistor and far below the closed loop's bandwidth. The figures are voided
* by a failed measure unless the gain lies between 3.8 and 4.1.
alter vcl acmag = 0
alter icol acmag = 1
ac dec 10 1k 100k
set gain_run = $curplot
let transfer = mag(v(HOLD_S) / v(COL))
meas ac noise_gain find transfer at=10k
let in_range = (noise_gain gt 3.8) and (noise_gain lt 4.1)
let probe_hz = 10e3 + 1e12 * (1 - in_range)
meas ac gain_check find transfer at=$&probe_hz
alter vcl acmag = 1
alter icol acmag = 0

* Noise of the held signal, per device
noise v(HOLD_S) vcl dec 50 1 10g 1
setplot noise1

* Weight the held-signal spectrum by the CDS transfer 4 sin^2(pi f T), with
* T = 2.05 us between the SHR and SHS falling edges. Above 2/T the weight
* is replaced by its mean of 2, because the sweep points cannot follow its
* ripple there.
let frequency_hz = frequency
let fcds = 2 / 2.05e-6
let weight = (frequency_hz lt fcds) * 4 * sin(pi * frequency_hz * 2.05e-6)^2 + (frequency_hz ge fcds) * 2
let density = onoise_spectrum^2
let single = integ(density)
let cds = integ(density * weight)
let last = length(cds) - 1
let sample_output_uv = sqrt(single[last]) * 1e6
let cds_output_uv = sqrt(cds[last]) * 1e6
let gain = {$gain_run}.noise_gain + 0 * {$gain_run}.gain_check
let cds_input_uv = cds_output_uv / gain + 0 * dc1.linear_check
print sample_output_uv
print cds_output_uv
print cds_input_uv

* Sum the contributors, input-referred after the CDS weighting
* The amplifier core is the remainder, because its device names are those
* of the schematic only. The noise_core bench splits it up.
let zero = 0 * density
let group = zero
foreach device xpix.xm3.nsg13_hv_nmos xpix.xm4.nsg13_hv_nmos
  let group = group + onoise_n.$device^2
end
let contribution = integ(group * weight)
let follower_uv = sqrt(contribution[last]) * 1e6 / gain
let group = onoise_n.xpix.xm1.nsg13_hv_nmos^2
let contribution = integ(group * weight)
let reset_device_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xcol.xm1.nsg13_hv_nmos xcol.xm2.nsg13_hv_nmos xcol.xm3.nsg13_hv_nmos xcol.xm4.nsg13_hv_nmos xcol.xm5.nsg13_hv_nmos
  let group = group + onoise_n.$device^2
end
let contribution = integ(group * weight)
let column_source_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xsh.xm5.nsg13_hv_nmos xsh.xm6.nsg13_hv_pmos xclamp.xm1.nsg13_hv_nmos xclamp.xm2.nsg13_hv_pmos
  let group = group + onoise_n.xana.$device^2
end
let contribution = integ(group * weight)
let hold_clamp_switches_uv = sqrt(contribution[last]) * 1e6 / gain
let group = onoise_rinp^2 + onoise_rcl^2
let contribution = integ(group * weight)
let bench_resistors_uv = sqrt(contribution[last]) * 1e6 / gain
let listed = follower_uv^2 + reset_device_uv^2 + column_source_uv^2 + hold_clamp_switches_uv^2 + bench_resistors_uv^2
let amplifier_core_uv = sqrt(abs(cds_input_uv^2 - listed))
print follower_uv reset_device_uv column_source_uv hold_clamp_switches_uv bench_resistors_uv amplifier_core_uv

* Measure the pixel's capacitances at the transfer
.include $ROOT/benches/capacitance_ac.inc

* Void the read noise unless the capacitances are physical
* FD lies between 2 and 100 fF, the photodiode side between 0 and 100 fF,
* and the follower's gain between 0.5 and 1.
let physical = (c_fd_ff gt 2) and (c_fd_ff lt 100) and (c_photo_ff ge 0) and (c_photo_ff lt 100)
let physical = physical and (follower_gain gt 0.5) and (follower_gain lt 1)
let probe_hz = 100e3 + 1e12 * (1 - physical)
meas ac capacitance_check find vm(xcap_fd.FD) at=$&probe_hz

* Add the reset noise that CDS leaves, referred to the column
* TX's opening and closing leave 2 kT C_PHOTO / (C_FD (C_FD + C_PHOTO)) at FD
* (the kT/C on the photodiode side when TX cuts off at the photodiode reset,
* which the transfer moves into FD after the reset sample, and the split when
* TX cuts off after the transfer). FD's kT/C from RST cancels in CDS but for
* the share that the transfer spreads onto the photodiode side, which the
* formula holds.
let temperature_k = dc1.temperature_c + 273.15
let kt = 1.380649e-23 * temperature_k
let c_fd = c_fd_ff * 1e-15
let c_photo = c_photo_ff * 1e-15
let reset_fd_uv = sqrt(2 * kt * c_photo / (c_fd * (c_fd + c_photo))) * 1e6
let reset_column_uv = reset_fd_uv * follower_gain + 0 * capacitance_check
let read_noise_uv = sqrt(noise1.cds_input_uv^2 + reset_column_uv^2)
print temperature_k reset_fd_uv reset_column_uv read_noise_uv
.endc
.end
