* Noise split bench: contributors to the CDS noise at gain 4, schematic names
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_noise.inc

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
print cds_input_uv

* Sum the contributors, input-referred after the CDS weighting
* The names are those of the schematic, so run this bench with --schematic.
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
foreach device xmb11.nsg13_hv_pmos xmb12.nsg13_hv_nmos
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let column_bias_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xmp1.nsg13_hv_pmos xmp2.nsg13_hv_pmos xmn1.nsg13_hv_nmos xmn2.nsg13_hv_nmos xrref.nr1
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let reference_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xm1.nsg13_hv_nmos xm2.nsg13_hv_nmos xm3.nsg13_hv_pmos xm4.nsg13_hv_pmos
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let input_pairs_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xmpt1.nsg13_hv_pmos xmpt2.nsg13_hv_pmos xmnt1.nsg13_hv_nmos xmnt2.nsg13_hv_nmos
  let group = group + onoise_n.xana.xcore.$device^2
end
foreach device xrdp.nr1 xrdn.nr1
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let input_tails_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xmp5.nsg13_hv_pmos xmp6.nsg13_hv_pmos xmn5.nsg13_hv_nmos xmn6.nsg13_hv_nmos xmp7.nsg13_hv_pmos xmp8.nsg13_hv_pmos xmn7.nsg13_hv_nmos xmn8.nsg13_hv_nmos
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let folded_sources_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xmpoa.nsg13_hv_pmos xmpca.nsg13_hv_pmos xmnca.nsg13_hv_nmos xmnoa.nsg13_hv_nmos xmpob.nsg13_hv_pmos xmpcb.nsg13_hv_pmos xmncb.nsg13_hv_nmos xmnob.nsg13_hv_nmos
  let group = group + onoise_n.xana.xcore.$device^2
end
foreach device xmb13.nsg13_hv_nmos xmb14.nsg13_hv_pmos xmb15.nsg13_hv_pmos xmb16.nsg13_hv_nmos xmb17.nsg13_hv_nmos
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let output_stage_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xrl1a.nr1 xrl1b.nr1 xrl2a.nr1 xrl2b.nr1 xrl3a.nr1 xrl3b.nr1 xrl4a.nr1 xrl4b.nr1 xrr1a.nr1 xrr1b.nr1 xrr2a.nr1 xrr2b.nr1 xrr3a.nr1 xrr3b.nr1 xrr4a.nr1 xrr4b.nr1
  let group = group + onoise_n.xana.xcore.$device^2
end
let contribution = integ(group * weight)
let strings_uv = sqrt(contribution[last]) * 1e6 / gain
let group = zero
foreach device xsh.xm5.nsg13_hv_nmos xsh.xm6.nsg13_hv_pmos xclamp.xm1.nsg13_hv_nmos xclamp.xm2.nsg13_hv_pmos xcore.xml1.nsg13_hv_nmos xcore.xml2.nsg13_hv_pmos xcore.xml3.nsg13_hv_nmos xcore.xml4.nsg13_hv_pmos
  let group = group + onoise_n.xana.$device^2
end
let contribution = integ(group * weight)
let switches_uv = sqrt(contribution[last]) * 1e6 / gain
let group = onoise_rinp^2 + onoise_rcl^2
let contribution = integ(group * weight)
let bench_resistors_uv = sqrt(contribution[last]) * 1e6 / gain
let listed = follower_uv^2 + reset_device_uv^2 + column_source_uv^2 + column_bias_uv^2 + reference_uv^2 + input_pairs_uv^2 + input_tails_uv^2 + folded_sources_uv^2 + output_stage_uv^2 + strings_uv^2 + switches_uv^2 + bench_resistors_uv^2
let others_uv = sqrt(abs(cds_input_uv^2 - listed))
print follower_uv reset_device_uv column_source_uv column_bias_uv reference_uv input_pairs_uv input_tails_uv folded_sources_uv
print output_stage_uv strings_uv switches_uv bench_resistors_uv others_uv
.endc
.end
