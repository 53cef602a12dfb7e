* Pixel capacitances from the capacitance fixture
* An AC current of 1 A into FD or PHOTO gives each capacitance from its
* voltage at 100 kHz, and the follower's gain from the column over FD.
ac lin 3 50k 150k
let fd_ac = mag(v(xcap_fd.FD))
let photo_ac = mag(v(PHOTO_CP))
let column_ac = mag(v(COL_CF))
let c_fd_ff = 1e15 / (2 * pi * 100e3 * fd_ac[1])
let c_photo_ff = 1e15 / (2 * pi * 100e3 * photo_ac[1])
let follower_gain = column_ac[1] / fd_ac[1]
print c_fd_ff c_photo_ff follower_gain
