Warlet clear: two clear requests through the sequencer while a tone runs through the settled filter
.include ../cells/warlet_core.spice
.include ../cells/warlet_int1.spice
.include ../cells/warlet_int2.spice
.include ../cells/warlet_int3.spice
.include adc_load.inc
.param vdd=1.8
.options klu
.options num_threads=1

* SUPPLIES RISING FROM ZERO IN 1 US
* The filter starts from zero supply, as in the start-up bench. Started from a biased operating point instead,
* the first 6 us needed 2.6 times the Newton iterations per time point at ff_cold.
vdd vdd 0 pwl(0 0 1u {vdd})
vreference vcm_source 0 pwl(0 0 1u {vdd/2})
rreference vcm_source vcm 50
ibias vdd ibias pwl(0 0 1u 10u)
vclock clock_source 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
rclock clock_source clk 50

* SEQUENCER FROM THE RTL
* The second request comes while the wait after the first one is still running.
vreset rst_n 0 pwl(0 0 0.9u 0 0.91u {vdd})
venable en 0 pwl(0 0 1u 0 1.01u {vdd})
vclearrequest clear 0 pwl(0 0 18.4u 0 18.41u {vdd} 18.65u {vdd} 18.66u 0 19.15u 0 19.16u {vdd} 19.4u {vdd} 19.41u 0)
asequencer_in [clk rst_n en clear] [clk_d rst_n_d en_d clear_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asequencer [clk_d rst_n_d en_d clear_d] [bias_en_d int_clr_d ready_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/warlet_seq.vvp"] delay=0
asequencer_out [bias_en_d int_clr_d ready_d] [bias_en_level int_clr_level ready_level] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
* The outputs swing from vss to the rising supply, as the standard cells' drivers would.
bbias_en bias_en 0 v = v(vdd) * v(bias_en_level)
bint_clr clr 0 v = v(vdd) * v(int_clr_level)

* 100 KHZ TONE OF 0.2 V DIFFERENTIAL PEAK
binp inp_source 0 v = v(vcm_source) + 0.1*sin(2*pi*100e3*time)
binn inn_source 0 v = v(vcm_source) - 0.1*sin(2*pi*100e3*time)
rsourcep inp_source inp 1k
rsourcen inn_source inn 1k

xdut vdd 0 ibias vcm clk bias_en clr inp inn outp outn smp warlet_core
xadc vdd 0 vcm smp outp outn adcp adcn adc_load

* One tone period is read from 8.3 us, before the first request, and one from 24.2 us, each 4.5 us after
* int_clr falls, where the tone's gain has settled to within 0.01 dB.
.tran 2.5n 34.3u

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
