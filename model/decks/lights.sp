* Light sweep: pixel columns driven by the pixel run's controls
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/photodiode.inc
.include $ROOT/model/decks/pixel_channel.inc
.include inputs.inc
.include replay.inc
.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
tran 2n 11.9u 0 10n
.include samples.inc
.endc
.end
