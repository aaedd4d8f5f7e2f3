.subckt warlet_tg a b ctl ctlb vdd vss
XMN a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one 6 um finger, split fingers read 12 % higher Ron at ss -40 C
XMP a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; lvt at its 0.35 um minimum, because pfet_01v8 leaves a mid-rail dead zone at ss 1.7 V -40 C
.ends
