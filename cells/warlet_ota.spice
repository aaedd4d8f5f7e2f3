.subckt warlet_ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* TAIL
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1024 l=2 nf=128 ad=148.5 as=150.8 pd=1061 ps=1078 ; 320 uA, 32x the bias reference
XMTC tail vbpc tailc vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=64 ad=55.68 as=57.42 pd=402.6 ps=415.1 ; same density as the top cascodes

* INPUT PAIR
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; 2.3 mS at 160 uA deep in weak inversion, 320 um2 for offset and 1/f
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; matches M1

* FOLDING SINKS
* 3 um fingers throughout, as in the bias reference and the CMFB replica, because narrow-width effects move the
* current of a 3 um finger about 10 % from a 6 um one. The replica is one finger group of each part. Unit
* instances would track it more closely over corners (the output CM sits 2 to 5 mV off with the multi-finger
* devices), but they nearly doubled the simulation time of the whole-filter benches at ff_cold.
XMSNA foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=117 l=3 nf=39 ad=17.4 as=17.4 pd=131.6 ps=131.6 ; three quarters of the sink, long L for offset and 1/f
XMSNB foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=39 l=3 nf=13 ad=6.09 as=6.09 pd=46.06 ps=46.06 ; CM control quarter, 1.3 pF of gate on cmfb for both sides
XMSPA foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=117 l=3 nf=39 ad=17.4 as=17.4 pd=131.6 ps=131.6 ; three quarters of the sink, long L for offset and 1/f
XMSPB foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=39 l=3 nf=13 ad=6.09 as=6.09 pd=46.06 ps=46.06 ; CM control quarter, 1.3 pF of gate on cmfb for both sides

* NMOS CASCODES
XMCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; short L keeps the folding pole high
XMCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; short L keeps the folding pole high

* PMOS LOADS
XMPN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 ; 100 uA, long L for offset, vdsat 0.13 V
XMPP srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 ; 100 uA, long L for offset, vdsat 0.13 V
XMQN outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; low vdsat cascode
XMQP outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; low vdsat cascode

* COMPENSATION
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF, holds OTA 2's hold-phase margin near 70 deg at ff_cold
XCC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; plates swapped to balance the bottom-plate load

.ends warlet_ota
