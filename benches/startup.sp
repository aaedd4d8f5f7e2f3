Warlet startup: supply, reference and bias current rise from zero, then a tone
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include adc_load.inc
.param vdd=1.8
* KLU solves the whole-filter matrix faster than the default solver.
.options klu
.options num_threads=1
* Every node gets a 1 Tohm shunt, because the body term of the kit's xhigh_po resistor can overflow during the
* zero-supply operating point at ff_cold, which voids the run. The shunts leak under 2 pA.
.options rshunt=1e12

* SUPPLIES RISING FROM ZERO IN 1 US
vdd vdd 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u {vdd/2})
rreference vcm_source vcm 50
ibias vdd ibias pwl(0 0 1u 10u)
vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclock clock_source clk 50
* int_clr as the sequencer gives it: high through the supply ramp and 2 us after it
vclear clr 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)

* 100 KHZ TONE OF 0.2 V DIFFERENTIAL PEAK ON THE RISING REFERENCE
binp inp_source 0 v = v(vcm_source) + 0.1*sin(2*pi*100e3*time)
binn inn_source 0 v = v(vcm_source) - 0.1*sin(2*pi*100e3*time)
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

* en is tied to the supply, as the sequencer leaves it after wake-up.
xdut vdd 0 ibias vcm clk vdd clr inp inn outp outn smp warlet_core
xadc vdd 0 vcm smp outp outn adcp adcn adc_load

.tran 2.5n 30.2u

.control
save v(smp) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(outp) v(outn)
run
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2
let cm3 = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
wrdata startup.dat v(smp) cm1 cm2 cm3 vout v(vcm)
.endc
.end
