.subckt warlet_ota3 vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* TAIL
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=2 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1 ; 160 uA, 16x the bias reference
XMTC tail vbpc tailc vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9 ; same density as the top cascodes

* INPUT PAIR
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; deep in weak inversion, 320 um2 for offset and 1/f
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; matches M1

* FOLDING SINKS
* 3 um fingers throughout, as in the bias reference and the CMFB replica, because narrow-width effects move the
* current of a 3 um finger about 10 % from a 6 um one. The replica is one finger group of each part. Unit
* instances would track it more closely over corners (the output CM sits 2 to 5 mV off with the multi-finger
* devices), but they nearly doubled the simulation time of the whole-filter benches at ff_cold.
XMSNA foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=63 l=3 nf=21 ad=9.57 as=9.57 pd=72.38 ps=72.38 ; three quarters of the sink, long L for offset and 1/f
XMSNB foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=21 l=3 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32 ; CM control quarter
XMSPA foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=63 l=3 nf=21 ad=9.57 as=9.57 pd=72.38 ps=72.38 ; three quarters of the sink, long L for offset and 1/f
XMSPB foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=21 l=3 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32 ; CM control quarter

* NMOS CASCODES
XMCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; short L keeps the folding pole high
XMCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 ; short L keeps the folding pole high

* PMOS LOADS
XMPN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 ; 60 uA, long L for offset, vdsat 0.13 V
XMPP srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 nf=24 ad=27.84 as=30.16 pd=199 ps=215.5 ; 60 uA, long L for offset, vdsat 0.13 V
XMQN outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 ; low vdsat cascode
XMQP outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=12 ad=10.44 as=12.18 pd=75.48 ps=88.06 ; low vdsat cascode

* COMPENSATION
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 20 fF, holds OTA 2's hold-phase margin near 70 deg at ff_cold
XCC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; plates swapped to balance the bottom-plate load

.ends warlet_ota3
