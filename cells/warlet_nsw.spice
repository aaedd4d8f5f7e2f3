.subckt warlet_nsw a b ctl vss
XMN a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; lvt at minimum length, 2.5 um keeps ss 85 C under 1 kOhm
.ends
