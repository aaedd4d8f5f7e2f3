.options num_threads=1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 50
ibias vdd ibias 10u
vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclock clock_source clk 50
venable en 0 {vdd}
* The clear is held for the first 2 us, as the sequencer holds int_clr after wake-up.
vclear clr 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* MIXER OUTPUT IMPEDANCE
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

* FILTER AND ADC LOAD
xdut vdd 0 ibias vcm clk en clr inp inn outp outn smp warlet_core
xadc vdd 0 vcm smp outp outn adcp adcn adc_load

* START NEAR THE SETTLED STATE
* The CMFB nodes see only capacitors and gates, so a plain operating point leaves them near ground and every
* output at the supply, which the clear then takes microseconds to undo. They and the outputs are held at their
* settled levels during the operating point instead and released when the transient starts.
.ic v(xdut.xint1.cmfb)=0.74 v(xdut.xint2.cmfb)=0.74 v(xdut.xint3.cmfb)=0.74
.ic v(xdut.v1p)=0.87 v(xdut.v1n)=0.87 v(xdut.v2p)=0.87 v(xdut.v2n)=0.87 v(outp)=0.87 v(outn)=0.87
* The bias nodes get a first guess.
.nodeset v(xdut.vbn)=0.745 v(xdut.vbnc)=1.06 v(xdut.vbp)={vdd-1.15} v(xdut.vbpc)={vdd-0.92}

.include adc_load.inc
