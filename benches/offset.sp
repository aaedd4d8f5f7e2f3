Warlet offset: input shorted to vcm through the source resistors
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include harness.inc
.param vdd=1.8
* KLU solves the whole-filter matrix faster than the default solver.
.options klu
vinputp inp_source 0 {vdd/2}
vinputn inn_source 0 {vdd/2}

* 6 us to settle, then 16 sampled outputs (START_S and COUNT of offset_post.py)
.tran 2.5n 8.1u

.control
save v(smp) v(outp) v(outn)
run
let vout = v(outp) - v(outn)
wrdata offset.dat v(smp) vout
.endc
.end
