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

.include adc_load.inc
