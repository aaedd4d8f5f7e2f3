Warlet response: multitone through the whole filter into the ADC load
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include harness.inc
.include response_stimulus.inc
.param vdd=1.8
* KLU solves the whole-filter matrix faster than the default solver and gave the same figures at tt.
.options klu

* 8 us to settle, then 400 clock periods on 20 kHz bins
.tran 2.5n 58.2u

.control
save v(smp) v(outp) v(outn) i(vdd) v(vdd)
run
let supply_mw = -i(vdd)*v(vdd)*1000
meas tran power_mw avg supply_mw from=8u to=58u
let vout = v(outp) - v(outn)
wrdata response.dat v(smp) vout
.endc
.end
