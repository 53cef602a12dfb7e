* Read loads: clamp reference, photodiode, column wire and ADC loads

* VCLAMP ramps from 0 over 0.5 us, through the reference's 5 ohm
vcl  vcl_src 0 pwl(0 0 0.5u 1.8)
rcl  vcl_src VCLAMP 5

* Photodiode lit from tsupply, column wire and ADC loads
xpd  PHOTO 0 photodiode cpd={cpd}
iph  PHOTO 0 pwl(0 0 {tsupply} 0 {tsupply+0.5u} {iphoto})
ccol COL 0 2p
chr  HOLD_R 0 0.5p
chs  HOLD_S 0 0.5p
