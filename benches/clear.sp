Warlet clear: two clear requests through the sequencer while a tone runs through the settled filter
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include adc_load.inc
.param vdd=1.8
.options klu
.options num_threads=1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreference vcm_source 0 {vdd/2}
rreference vcm_source vcm 50
ibias vdd ibias 10u
vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclock clock_source clk 50
* The core's en is tied high, so the bias starts settled from the operating point. The sequencer's bias_en
* is left open.
vcore_enable core_en 0 {vdd}

* SEQUENCER FROM THE RTL
* The second request comes while the wait after the first one is still running.
vreset rst_n 0 pwl(0 0 50n 0 60n {vdd})
venable en 0 pwl(0 0 100n 0 110n {vdd})
vclearrequest clear 0 pwl(0 0 17.5u 0 17.51u {vdd} 17.75u {vdd} 17.76u 0 18.25u 0 18.26u {vdd} 18.5u {vdd} 18.51u 0)
asequencer_in [clk rst_n en clear] [clk_d rst_n_d en_d clear_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [clk_d rst_n_d en_d clear_d] [bias_en_d int_clr_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/warlet_seq.vvp"] delay=0
asequencer_out [bias_en_d int_clr_d ready_d] [bias_en_level int_clr_level ready_level] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
bint_clr clr 0 v = {vdd} * v(int_clr_level)

* 100 KHZ TONE OF 0.2 V DIFFERENTIAL PEAK
binp inp_source 0 v = v(vcm_source) + 0.1*sin(2*pi*100e3*time)
binn inn_source 0 v = v(vcm_source) - 0.1*sin(2*pi*100e3*time)
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

xdut vdd 0 ibias vcm clk core_en clr inp inn outp outn smp warlet_core
xadc vdd 0 vcm smp outp outn adcp adcn adc_load

* START FROM THE SETTLED STATE
* As in the other whole-filter benches, the CMFB nodes and the outputs are held at their settled levels during
* the operating point and released when the transient starts.
.ic v(xdut.xint1.cmfb)=0.74 v(xdut.xint2.cmfb)=0.74 v(xdut.xint3.cmfb)=0.74
.ic v(xdut.v1p)={vdd/2} v(xdut.v1n)={vdd/2} v(xdut.v2p)={vdd/2} v(xdut.v2n)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.vbn)=0.745 v(xdut.vbnc)=1.06 v(xdut.vbp)={vdd-1.15} v(xdut.vbpc)={vdd-0.92}

* One tone period is read from 7.4 us, before the first request, and one from 23.3 us, each 4.5 us after
* int_clr falls, where the tone's gain has settled to within 0.01 dB.
.tran 2.5n 33.4u

.control
save v(smp) v(clear) v(int_clr_level) v(ready_level) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(outp) v(outn) v(vcm) i(vreference)
* Any XSPICE instance makes ngspice lower trtol to 1 for the whole circuit. The bridges and d_cosim integrate
* nothing, so the default of 7 is kept.
set xtrtol=7
run
let cm1 = (v(xdut.v1p) + v(xdut.v1n))/2
let cm2 = (v(xdut.v2p) + v(xdut.v2n))/2
let cm3 = (v(outp) + v(outn))/2
let vout = v(outp) - v(outn)
let vcm_current = -i(vreference)
wrdata clear.dat v(smp) v(clear) v(int_clr_level) v(ready_level) cm1 cm2 cm3 v(vcm) vout vcm_current
.endc
.end
