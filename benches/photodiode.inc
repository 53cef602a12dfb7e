* Pinned photodiode

* Well of a pinned photodiode
* The well holds cpd per volt below its pinning voltage vpin and is empty
* above it, so a transfer that lifts PHOTO past vpin takes every electron,
* and a reset through TX leaves no charge and no kT/C behind. The charge, not
* the capacitance, is written as a function of PHOTO: a capacitance C(V) lost
* up to half of a small signal's charge when TX moved PHOTO across vpin within
* one time step. The charge is kept as a voltage on 1 fF, whose current is the
* well's.
.subckt photodiode PHOTO VSS cpd=20f vpin=0.9 vsoft=10m
bcharge charge VSS v='-{cpd*1e15*vsoft} * ln(1 + exp(({vpin} - v(PHOTO, VSS)) / {vsoft}))'
vsense charge store 0
cstore store VSS 1f
bwell PHOTO VSS i='i(vsense)'
.ends photodiode
