.subckt warlet_tg a b ctl ctlb vdd vss
XMN a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; two 6 um fingers, narrower fingers read 12 % higher Ron at ss -40 C
XMP a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=42 l=0.35 nf=6 ad=6.09 as=8.12 pd=43.74 ps=58.32 ; lvt at its 0.35 um minimum, 42 um holds Ron under 460 Ohm over the input swing at ss 1.7 V -40 C
.ends
