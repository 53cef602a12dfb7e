* Headroom bench: output sink and cascode at the lowest output, gain 4

* A 1.15 V swing puts OUTB at 0.65 V, the HOLD ports' lower limit
.param vfull = 1.15
.csparam vfull = {vfull}

* Supplies and clamp reference
vdd  VDD 0 {vdd}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5
ven  EN 0 {vdd}
venb ENB 0 0
vhi  G_HI 0 {vdd}

* Input a quarter of full scale below the clamp level
vin  in_src 0 {1.8 - vfull/4}
rin  in_src INP 10k

* Core at gain 4 with the hold pair, ADC and column source loads
xcore VDD 0 VCLAMP INP INM INM OUTA OUTB VBN EN ENB G_HI 0 oma_core
xh1   OUTB 0 cap_cmim w=25.8u l=25.8u m=1
xh2   OUTB 0 cap_cmim w=25.8u l=25.8u m=1
cadc  OUTB 0 0.5p
xcs1  0 VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xcs2  0 VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xcs3  0 VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xcs4  0 VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
xcs5  0 VBN 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1

* Probe devices of the sink and cascode sizes, biased as the core's own.
* Extraction renames the core's devices, so their saturation voltage is read
* from these copies, which carry no current into the core.
esink_d  sink_d  0 xcore.ONB 0 1
esink_g  sink_g  0 xcore.N 0 1
xsink    sink_d sink_g 0 0 sg13_hv_nmos w=24u l=4u ng=4 m=1
ecasc_d  casc_d  0 OUTB 0 1
ecasc_g  casc_g  0 xcore.VCN 0 1
ecasc_s  casc_s  0 xcore.ONB 0 1
xcasc    casc_d casc_g casc_s 0 sg13_hv_nmos w=36u l=0.5u ng=4 m=1

.control
set num_threads=1
op

* Operating point
let outb_v = v(OUTB)
let clamp_v = v(VCLAMP)
let swing_v = clamp_v - outb_v
let onb_v = v(xcore.ONB)
let vcn_v = v(xcore.VCN)
print outb_v swing_v onb_v vcn_v

* Margins over saturation, only with OUTB at 0.65 V
let sink_vdsat = @n.xsink.nsg13_hv_nmos[vdss]
let casc_vdsat = @n.xcasc.nsg13_hv_nmos[vdss]
let casc_vds = outb_v - onb_v
if abs(outb_v - 0.65) < 0.005
  let sink_margin_mv = (onb_v - sink_vdsat) * 1e3
  let cascode_margin_mv = (casc_vds - casc_vdsat) * 1e3
  print sink_vdsat casc_vdsat
  print sink_margin_mv cascode_margin_mv
else
  echo "headroom: OUTB is not within 5 mV of 0.65 V, so no margin is printed"
end
.endc
.end
