* Noise run: column noise of the pixel and the amplifier's noise at the hold node
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.include inputs.inc
.options method=gear reltol=1e-4

* PHOTO and HOLD_R have no DC path in the SHS state
.options rshunt=1e12

* Supplies, clamp reference and static controls
vdd  VDD 0 {vdd}
vcl  vcl_src 0 1.8
rcl  vcl_src VCLAMP 5
vhi  HI 0 {vdd}
vlo  LO 0 0

* Pixel in the SHS state, its column source biased by a core
* FD is held at its mid-scale signal level through an inductor, which is
* noiseless and resonates with FD near 1 Hz, where the CDS weighting removes
* it. A resistor large enough to leave the CDS band let the leakage at FD
* move it by volts.
xpix  VDD 0 VCLAMP PHOTO LO LO HI COLP pixel_4t
xpd   PHOTO 0 photodiode cpd={cpd}
lfd   xpix.FD fd_src 1e12
vfd   fd_src 0 dc {fd_signal} ac 1
xcol  VDD 0 COLP VBNP HI LO LO LO LO COLP column_source
ccolp COLP 0 2p
xbias VDD 0 VCLAMP INPB INMB INMB OUTAB OUTBB VBNP HI LO HI LO oma_core
rinb  INPB VCLAMP 10k
cwvp  VBNP 0 10f

* Amplifier at gain 4 in the SHS state, driven from an ideal column
vcola cola_src 0 dc {col_signal} ac 1
rcola cola_src COLA 1m
xclamp COLA INPA VCLAMP LO HI VDD 0 input_clamp
rinpa INPA VCLAMP 1g
xcore VDD 0 VCLAMP INPA INMA INMA OUTAA OUTBA VBNA HI LO HI LO oma_core
xsh   OUTBA HOLD_RA HOLD_SA LO HI HI LO VDD 0 sample_hold
chr   HOLD_RA 0 0.5p
chs   HOLD_SA 0 0.5p
cwi   INPA 0 2f
cwm   INMA 0 1f
cwb   OUTBA 0 10f
cwhr  HOLD_RA 0 10f
cwhs  HOLD_SA 0 10f
cwva  VBNA 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let colp_v = v(colp)
let vbnp_v = v(vbnp)
let outba_v = v(outba)
let inpa_v = v(inpa)
let vclamp_v = v(vclamp)
print colp_v
print vbnp_v
print outba_v
print inpa_v
print vclamp_v

* Column noise of the pixel and its column source
noise v(COLP) vfd dec 50 1 10g
setplot noise1
let column_density = onoise_spectrum^2
wrdata noise_column.txt column_density

* Amplifier noise, referred to the column
noise v(HOLD_SA) vcola dec 50 1 10g
setplot noise3
let amplifier_density = inoise_spectrum^2
let hold_density = onoise_spectrum^2
wrdata noise_amplifier.txt amplifier_density hold_density
.endc
.end
