.subckt warlet_ota vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc

* TAIL
XMT tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1024 l=2 nf=128 ad=148.5 as=150.8 pd=1061 ps=1078 ; 320 uA, 32x the bias reference
XMTC tail vbpc tailc vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=64 ad=55.68 as=57.42 pd=402.6 ps=415.1 ; same density as the top cascodes

* INPUT PAIR
XM1 foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; 2.3 mS at 160 uA deep in weak inversion, 320 um2 for offset and 1/f
XM2 foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=0.5 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 ; matches M1

* FOLDING SINKS
* Each side is 13 units of a 9 um vbn part and a 3 um cmfb part, and the CMFB replica is one unit. The kit
* shifts a device's corner threshold with its total width, so only whole instances of one size track over
* corners. A multi-finger device beside a single-finger replica left the output CM 2 to 5 mV off.
XMSNA0 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit, three 3 um fingers at L = 3 um for offset and 1/f
XMSNA1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA6 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA7 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA8 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA9 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA10 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA11 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNA12 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSNB0 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit, a quarter of the sink, 1.3 pF of gate on cmfb for both sides
XMSNB1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB2 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB3 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB4 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB5 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB6 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB7 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB8 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB9 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB10 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB11 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSNB12 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPA0 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit, three 3 um fingers at L = 3 um for offset and 1/f
XMSPA1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA5 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA6 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA7 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA8 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA9 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA11 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPA12 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; vbn unit
XMSPB0 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit, a quarter of the sink, 1.3 pF of gate on cmfb for both sides
XMSPB1 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB3 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB4 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB5 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB6 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB7 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB8 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB9 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB10 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB11 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit
XMSPB12 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; cmfb unit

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
