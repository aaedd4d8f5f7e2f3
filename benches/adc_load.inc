.subckt adc_load vdd vss vcm smp outp outn adcp adcn
* Reset starts 5 to 7 ns after smp falls (slow inverters), so the held value can be read 1 ns after the edge.
xinvert smpb smp vdd vss bench_inverter
xdelay1 late1 smpb vdd vss bench_slow_inverter
xdelay2 late2 late1 vdd vss bench_slow_inverter
xdelay3 late3 late2 vdd vss bench_slow_inverter
cdelay1 late1 vss 100f
cdelay2 late2 vss 100f
cdelay3 late3 vss 100f
xgate reset smp late3 vdd vss bench_nor
xresetb resetb reset vdd vss bench_inverter
xtakep outp adcp smp smpb vdd vss warlet_tg
xtaken outn adcn smp smpb vdd vss warlet_tg
xresetp adcp vcm reset resetb vdd vss warlet_tg
xresetn adcn vcm reset resetb vdd vss warlet_tg
xholdp adcp vcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xholdn adcn vcm sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends adc_load

.subckt bench_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

.subckt bench_slow_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_slow_inverter

.subckt bench_nor out a b vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_nor
