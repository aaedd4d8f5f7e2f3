Warlet hd3: 100 kHz at 1 Vpp differential through the whole filter
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include harness.inc
.include hd3_stimulus.inc
.param vdd=1.8
* KLU solves the whole-filter matrix faster than the default solver.
.options klu

* 12 us to settle, then two periods of the tone (160 clock periods)
.tran 2.5n 32.2u

.control
save v(smp) v(outp) v(outn)
run
let vout = v(outp) - v(outn)
wrdata hd3.dat v(smp) vout
.endc
.end
