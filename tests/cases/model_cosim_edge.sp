* Sequencer alone in co-simulation
.include read_sequencer_cosim.spice
.include inputs.inc

* Logic supply, 20 MHz clock, power-down release at 0.21 us
vddl VDDL 0 {vddl}
vclk CLK 0 pulse(0 {vddl} 0.1u 1n 1n 24n 50n)
vpd  PD  0 pwl(0 {vddl} 0.21u {vddl} 0.211u 0)
vgn  GAIN 0 0

xseq VDDL 0 CLK PD GAIN EN SEL RST TX CLAMP SHR SHS G4 VALID read_sequencer

.control
set num_threads=1
tran 1n 5.6u

* First rise of EN and SEL
meas tran ten when v(EN)=0.6 rise=1
meas tran tsel when v(SEL)=0.6 rise=1
.endc
.end
