.subckt warlet_tg a b ctl ctlb vdd vss
XMN a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74 ; 6 um fingers, wide enough to flatten Ron over the input swing at ss -40 C, split fingers read 12 % higher Ron there
XMP a ctlb b vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 nf=5 ad=6.09 as=6.09 pd=43.74 ps=43.74 ; lvt at its 0.35 um minimum, because pfet_01v8 leaves a mid-rail dead zone at ss 1.7 V -40 C
.ends
