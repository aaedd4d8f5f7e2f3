.subckt warlet_clkgen vdd vss clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb smp

* CLOCK SPLIT AND ENABLE
* en is not synchronized to clk. Raise it while clk is low, or the first phi1 comes out short.
Xclkn clk clkn vdd vss warlet_clkgen_inv_small
Xclkp clkn clkp vdd vss warlet_clkgen_inv_small
Xgate1 clkp en set1n vdd vss warlet_clkgen_nand2
Xgate2 clkn en set2n vdd vss warlet_clkgen_nand2

* NON-OVERLAP CORE
* Each NOR takes the other phase at its output pin, so the gap holds whatever that pin drives.
Xcore1 set1n phi2 core1 vdd vss warlet_clkgen_nor2
Xcore2 set2n phi1 core2 vdd vss warlet_clkgen_nor2

* GAP DELAY
Xgap1a core1 gap1 vdd vss warlet_clkgen_inv_delay
Xgap1b gap1 on1 vdd vss warlet_clkgen_inv_delay
Xgap2a core2 gap2 vdd vss warlet_clkgen_inv_delay
Xgap2b gap2 on2 vdd vss warlet_clkgen_inv_delay

* EARLY-PHASE DELAY
Xlate1a on1 late1 vdd vss warlet_clkgen_inv_delay
Xlate1b late1 hold1 vdd vss warlet_clkgen_inv_delay
Xlate2a on2 late2 vdd vss warlet_clkgen_inv_delay
Xlate2b late2 hold2 vdd vss warlet_clkgen_inv_delay

* EARLY AND LATE SELECT
* The early select NOR has its second input tied low so both selects share one rising-edge delay.
Xselect1e on1 vss sel1e vdd vss warlet_clkgen_nor2_select
Xselect1 on1 hold1 sel1 vdd vss warlet_clkgen_nor2_select
Xselect2e on2 vss sel2e vdd vss warlet_clkgen_nor2_select
Xselect2 on2 hold2 sel2 vdd vss warlet_clkgen_nor2_select

* PHASE 1 DRIVERS
Xphi1e_a sel1e phi1e_a vdd vss warlet_clkgen_inv_small
Xphi1e_b phi1e_a phi1e_b vdd vss warlet_clkgen_inv_mid
Xphi1e_c phi1e_b phi1e vdd vss warlet_clkgen_inv_out
Xphi1eb_b sel1e phi1eb_b vdd vss warlet_clkgen_inv_mid
Xphi1eb_c phi1eb_b phi1eb vdd vss warlet_clkgen_inv_out
Xphi1_a sel1 phi1_a vdd vss warlet_clkgen_inv_small
Xphi1_b phi1_a phi1_b vdd vss warlet_clkgen_inv_mid
Xphi1_c phi1_b phi1 vdd vss warlet_clkgen_inv_out
Xphi1b_b sel1 phi1b_b vdd vss warlet_clkgen_inv_mid
Xphi1b_c phi1b_b phi1b vdd vss warlet_clkgen_inv_out
Xsmp_a sel1 smp_a vdd vss warlet_clkgen_inv_small
Xsmp_b smp_a smp_b vdd vss warlet_clkgen_inv_mid
Xsmp_c smp_b smp vdd vss warlet_clkgen_inv_out

* PHASE 2 DRIVERS
Xphi2e_a sel2e phi2e_a vdd vss warlet_clkgen_inv_small
Xphi2e_b phi2e_a phi2e_b vdd vss warlet_clkgen_inv_mid
Xphi2e_c phi2e_b phi2e vdd vss warlet_clkgen_inv_out
Xphi2eb_b sel2e phi2eb_b vdd vss warlet_clkgen_inv_mid
Xphi2eb_c phi2eb_b phi2eb vdd vss warlet_clkgen_inv_out
Xphi2_a sel2 phi2_a vdd vss warlet_clkgen_inv_small
Xphi2_b phi2_a phi2_b vdd vss warlet_clkgen_inv_mid
Xphi2_c phi2_b phi2 vdd vss warlet_clkgen_inv_out
Xphi2b_b sel2 phi2b_b vdd vss warlet_clkgen_inv_mid
Xphi2b_c phi2b_b phi2b vdd vss warlet_clkgen_inv_out

.ends

* The NMOS of the two driver stages have 0.5 um fingers. At ff, -40 C the kit's nfet_01v8 at 0.15 um length
* with fingers of 0.7 um or wider takes about twice the Newton iterations a time point at every switching edge,
* and these drivers made each whole-filter transient at ff_cold three times as slow as at tt.
.subckt warlet_clkgen_inv_small a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum device, light internal load
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 2.4x the nfet for even edges
.ends

.subckt warlet_clkgen_inv_mid a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16 ; taper step of about 4 toward the output stage; 0.5 um fingers, see the cell note
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; matched to the nfet drive
.ends

.subckt warlet_clkgen_inv_out a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48 ; sub-ns fall into 0.5 pF of switch gates; 0.5 um fingers, see the cell note
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; sub-ns rise into 0.5 pF of switch gates
.ends

.subckt warlet_clkgen_inv_delay a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel sets about 0.7 ns per stage
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, wider to balance rise and fall delay
.ends

.subckt warlet_clkgen_nand2 a b y vdd vss
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the series stack
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; doubled for the series stack
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pull-up path, same as the small inverter
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; single pull-up path, same as the small inverter
.ends

.subckt warlet_clkgen_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one delay stage
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one delay stage
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the series stack
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; doubled for the series stack
.ends

.subckt warlet_clkgen_nor2_select a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fans out to up to three driver chains
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; fans out to up to three driver chains
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; doubled for the series stack
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; doubled for the series stack
.ends
