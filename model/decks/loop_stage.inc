* Amplifier stage of the loop runs

* One amplifier stage of the channel with SHS closed and SHR open
* The clamp holds INP at VREF, a source of its own, because the string
* current in the 5 ohm source would otherwise reach INP and close a second
* loop. A floating INP held through 1 Gohm left the output at its lower rail
* at fast_hot.
.subckt loop_stage VDD COL INM FB OUTA OUTB G4 G4B EN ENB HI LO VREF
vcl    vcl_src 0 1.8
rcl    vcl_src VCLAMP 5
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
