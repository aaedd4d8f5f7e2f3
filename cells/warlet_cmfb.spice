.subckt warlet_cmfb vdd vss outp outn vcm vbias_ref cmfb phi1 phi1b phi2 phi2b

* SENSE CAPACITORS
* The sink gates on cmfb take a different charge in each phase, which shifts the output common mode by roughly
* Cgate/(2 Csense) times the change. Do not shrink the pair, because at 150 fF the output common mode sat up to
* 25 mV above vcm at ff_cold.
XCSP outp cmfb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, keeps the output CM error under 10 mV against 3.4 pF of gate
XCSN outn cmfb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, keeps the output CM error under 10 mV against 3.4 pF of gate

* REFRESH, OUTP SIDE
XCRP topp botp sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 ; 500 fF, refreshes the level in about 5 periods against sense pair and gates
XMVPN topp phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; settles 500 fF in well under a phase
XMVPP topp phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; completes the gate near mid-supply
XMBP botp phi1 vbias_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone
XMOPN topp phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum size, little charge on the output
XMOPP topp phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts at the upper swing
XMFP botp phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone

* REFRESH, OUTN SIDE
XCRN topn botn sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 ; 500 fF, refreshes the level in about 5 periods against sense pair and gates
XMVNN topn phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; settles 500 fF in well under a phase
XMVNP topn phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; completes the gate near mid-supply
XMBN botn phi1 vbias_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone
XMONN topn phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum size, little charge on the output
XMONP topn phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; conducts at the upper swing
XMFN botn phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; low-voltage node, NMOS alone

.ends warlet_cmfb
