.subckt warlet_bias vdd vss ibias en vbn vbnc vbp vbpc vcmi

* ENABLE
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XMSN ibias en vbnc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; input switch, small drop at 10 uA
XMSP ibias enb vbnc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input switch, conducts near 1 V

* NMOS REFERENCE
XRN vbnc vbn vss sky130_fd_pr__res_high_po_0p35 l=30.7 ; 31.5 kOhm, sets the sink Vds near 0.3 V
XMRC vbn vbnc nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode, 1/10 of the OTA cascode
XMR nref vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 10 uA, 1/26 of an OTA folding sink, its 3 um fingers

* PMOS CASCODE BIAS
XMD vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; weak diode, Vsg one cascode Vsg plus 0.3 V
XMKC vbpc vbnc nk vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; two copies of the reference cascode
XMK nk vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; 20 uA, two copies of the reference sink

* PMOS REFERENCE
XMP pref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; 30 uA at the loads' 2.5 uA a finger
XMPC vbp vbpc pref vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1 nf=3 ad=6.96 as=10.44 pd=49.16 ps=73.74 ; three of the former 1/10 load cascode
XMLC vbp vbnc nl vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=3 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; three copies of the reference cascode
XML nl vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32 ; 30 uA, three copies of the reference sink, for a fast vbp

* WAKE-UP BOOST ON VBP
* vbp carries the gates of every PMOS source, tens of pF, which the 10 uA leg alone brings down from vdd in about
* 4 us. While the detector sees vbp well above its level, the boost pulls it down, and it lets go before vbp
* reaches its level, which the reference legs then reach alone. In shutdown the detector is held high, so
* no boost current flows with en low.
XMDT det vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; one finger of XMP, 2.5 uA at the settled vbp
XMDS det vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 uA, sets the release point under the detector's 2.5 uA
XMDH det en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the detector high in shutdown
XMBP boost det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
XMBN boost det vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
XMBST vbp boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak enough for the detector to let go in time
XMBSTC vbpc boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weaker still, brings vbpc down with vbp

* SHUTDOWN CLAMPS
XMOFFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls only a gate node
XMOFFNC vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; pulls only a gate node
XMOFFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls only a gate node
XMOFFPC vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls only a gate node

* INPUT COMMON MODE
XMCMS cmtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switch, well under 1% of the divider
XRC1 cmtop cm1 vss sky130_fd_pr__res_high_po_0p35 l=42 ; matched unit, about 10 uA total
XRC2 cm1 cm2 vss sky130_fd_pr__res_high_po_0p35 l=42 ; matched unit, about 10 uA total
XRC3 cm2 vcmi vss sky130_fd_pr__res_high_po_0p35 l=42 ; matched unit, about 10 uA total
XRC4 vcmi vss vss sky130_fd_pr__res_high_po_0p35 l=42 ; matched unit, quarter tap

* DECOUPLING
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against gate kickback
XCNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF against gate kickback
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, ties the load gates to vdd
XCPC vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, ties the cascode gates to vdd
XCM1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, absorbs the sampling charge
XCM2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, absorbs the sampling charge

.ends warlet_bias
