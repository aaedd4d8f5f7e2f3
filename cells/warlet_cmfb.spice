.subckt warlet_cmfb vdd vss outp outn vcm vbn vbnc vbp vbpc cmfb phi1 phi1b phi2 phi2b clr

* SENSE CAPACITORS
* The sink gates on cmfb take a different charge in each phase, which shifts the output common mode by roughly
* Cgate/(2 Csense) times the change. The pair is therefore sized against the gate load and scales with it.
XCSP outp cmfb sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 ; 750 fF against 0.7 to 1.0 pF of sink gate
XCSN outn cmfb sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4 ; 750 fF against 0.7 to 1.0 pF of sink gate

* REFRESH, OUTP SIDE
XCRP topp botp sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 ; 250 fF, same refresh rate as before against the smaller gate load
XMVPN topp phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; channel charge matched to the PMOS beside it
XMVPP topp phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum width, so it injects no more charge than the NMOS
XMBP botp phi1 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone
XMOPN topp phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum size, little charge on the output
XMOPP topp phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts at the upper swing
XMFP botp phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone

* REFRESH, OUTN SIDE
XCRN topn botn sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 ; 250 fF, same refresh rate as before against the smaller gate load
XMVNN topn phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; channel charge matched to the PMOS beside it
XMVNP topn phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum width, so it injects no more charge than the NMOS
XMBN botn phi1 vref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone
XMONN topn phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum size, little charge on the output
XMONP topn phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts at the upper swing
XMFN botn phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone

* CLEAR
* While the outputs are clamped to vcm, cmfb is held at the replica's balance level, so the sense and refresh
* capacitors hold exactly their balanced charge and the loop is balanced when the clear is released.
XMCLR cmfb clr vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 6 ns on 3.3 pF, under 1 mV of charge on cmfb at release

* REFRESH REFERENCE
* A replica of one OTA folding node gives each CMFB its own refresh level, so the refresh charge stays off the
* shared vbn line. Its diode is the replica of the CM control quarter, so vref is the gate voltage at which that
* quarter balances the node, and the output common mode sits at vcm without a correction of its own. Every OTA
* variant runs its sink, load and cascode fingers at the replica's current per finger, so the same replica serves
* all three variants. Only the density sets vref, so the diode takes three of the four sink fingers. While vbp
* is still high at wake-up the vbn finger pulls vref to ground, and the diode's 15 uA then lifts it and the
* clamped cmfb node back within about 0.2 us.
XMRP rsrc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 ; 20 uA, 2.5 uA a finger as in every OTA load
XMRPC vref vbpc rsrc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 5 uA a finger as in every OTA load cascode
XMRC vref vbnc rfold vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; same density as the OTA cascode, so rfold sits at the folding node
XMRA rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 5 uA a finger as in every OTA sink, vbn part
XMRB rfold vref vss vss sky130_fd_pr__nfet_01v8 w=9 l=3 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; the rest at the same density, diode through the cascode
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 ; 500 fF, dominant pole of the replica and store for the refresh charge

.ends warlet_cmfb
