.subckt warlet_ota1 vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* TAIL
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=2 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.8 ; 200 uA, 20x the bias reference
XMTC tail vbpc tailc vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=40 ad=34.8 as=36.54 pd=251.6 ps=264.2 ; same density as the top cascodes

* INPUT PAIR
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; deep in weak inversion, 320 um2 for offset and 1/f
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; matches M1

* FOLDING SINKS
* 3 um fingers throughout, as in the bias reference and the CMFB replica, because narrow-width effects move the
* current of a 3 um finger about 10 % from a 6 um one. The replica is one finger group of each part. Unit
* instances would track it more closely over corners (the output CM sits 2 to 5 mV off with the multi-finger
* devices), but they nearly doubled the simulation time of the whole-filter benches at ff_cold.
XMSNA foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=81 l=3 nf=27 ad=12.18 as=12.18 pd=92.12 ps=92.12 ; three quarters of the sink, long L for offset and 1/f
XMSNB foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=27 l=3 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9 ; CM control quarter
XMSPA foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=81 l=3 nf=27 ad=12.18 as=12.18 pd=92.12 ps=92.12 ; three quarters of the sink, long L for offset and 1/f
XMSPB foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=27 l=3 nf=9 ad=4.35 as=4.35 pd=32.9 ps=32.9 ; CM control quarter

* NMOS CASCODES
XMCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; short L keeps the folding pole high
XMCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; short L keeps the folding pole high

* PMOS LOADS
XMPN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 ; 80 uA, long L for offset, vdsat 0.13 V
XMPP srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 ; 80 uA, long L for offset, vdsat 0.13 V
XMQN outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; low vdsat cascode
XMQP outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 ; low vdsat cascode

* COMPENSATION
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF, holds OTA 2's hold-phase margin near 70 deg at ff_cold
XCC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; plates swapped to balance the bottom-plate load

.ends warlet_ota1
