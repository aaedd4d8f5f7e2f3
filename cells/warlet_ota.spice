.subckt warlet_ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* TAIL
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=768 l=2 nf=96 ad=111.4 as=113.7 pd=795.8 ps=812.4 ; 240 uA, 24x the bias reference
XMTC tail vbpc tailc vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=1 nf=48 ad=41.76 as=43.5 pd=301.9 ps=314.5 ; same density as the top cascodes

* INPUT PAIR
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 ; 1.5 mS at 120 uA, large area for offset and 1/f
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.3 ps=349.9 ; matches M1

* FOLDING SINKS
* 3 um fingers throughout, as in the bias reference and the CMFB replica, because narrow-width effects
* move the current of a 3 um finger about 10 % from a 6 um one.
XMSNA foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=99 l=3 nf=33 ad=14.79 as=14.79 pd=111.9 ps=111.9 ; three quarters of the sink, long L for offset and 1/f
XMSNB foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=33 l=3 nf=11 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; CM control quarter, 0.9 pF of gate on cmfb for both sides
XMSPA foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=99 l=3 nf=33 ad=14.79 as=14.79 pd=111.9 ps=111.9 ; three quarters of the sink, long L for offset and 1/f
XMSPB foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=33 l=3 nf=11 ad=5.22 as=5.22 pd=39.48 ps=39.48 ; CM control quarter, 0.9 pF of gate on cmfb for both sides

* NMOS CASCODES
XMCN outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; short L keeps the folding pole high
XMCP outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; short L keeps the folding pole high

* PMOS LOADS
XMPN srcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 ; 100 uA, long L for offset, vdsat 0.13 V
XMPP srcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 ; 100 uA, long L for offset, vdsat 0.13 V
XMQN outn vbpc srcn vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; low vdsat cascode
XMQP outp vbpc srcp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.4 ; low vdsat cascode

* COMPENSATION
XCC1 outp outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; differential only, phase margin at 0.5 pF load
XCC2 outn outp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; plates swapped to balance the bottom-plate load

.ends warlet_ota
