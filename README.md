# Warlet

Warlet is a fully differential third-order elliptic switched-capacitor ladder lowpass on SKY130. It passes
20 to 400 kHz with unity gain, is clocked at 8 MHz, and sits between the mixer and the SAR ADC of a
narrowband IoT receiver. The ladder is the exact bilinear SC realisation of a doubly terminated LC prototype
with state variables V1, I2 and V3, built from three PMOS-input folded-cascode OTAs, each sized for its own
loop, with switched-capacitor common-mode feedback, transmission-gate and NMOS switches, a two-phase
non-overlapping clock generator, a cascode bias block fed from a 10 uA bench current, and an array of
5 x 5 um cap_mim_m3_1 units. A
synthesizable wake-up sequencer holds the integrators cleared while the bias settles and says when the output
is ready, and a charge model of the three integrators, fed from block benches, carries the records that are
too long for the transistors.

```
   inp --1k--+                                                             +--> outp --+
   inn --1k--+--> [ integrator 1 ] --> [ integrator 2 ] --> [ integrator 3 ]--+--> outn --+--> ADC 2 pF
                      V1, OTA 1          I2, OTA 2           V3, OTA 3                       (on smp)
                      ^   ^    C2' coupling (unswitched)        ^    ^
                      +---+------------------------------------+----+
   warlet_bias:   ibias, en  -> vbn vbnc vbp vbpc, vcmi (OTA input common mode, about 0.45 V)
   warlet_clkgen: clk, en    -> phi1 phi2, early phi1e phi2e, complements, smp = phi1
   warlet_caps:   every capacitor of the three integrators, one instance per unit
   warlet_seq:    clk, rst_n, en, clear -> bias_en (the core's en), int_clr (the core's clr), ready
```

## Results

Every transistor figure below comes from transistor-level schematic netlists of the OTAs, CMFBs, switches,
clock generator and bias, with the capacitor array drawn and extracted (`parasitics = "c"`) and 10 fF
estimated for each wire from the array's edge to its switches. Model figures come from the charge model
(`model/charge.py`) with its parameters from block benches at the same corner in the same run, and
sequencer figures from its RTL, its synthesized gates and its routed layout. All figures are from the
`signoff run` that `.ci/run` made on a clean clone of commit f676f00 on 2026-12-24. It ended SIGNOFF OPEN
for the filter and SIGNOFF PASS for the array, and `.ci/run` took 1503 s of wall time on 8 cores, within the
30 minutes that CI aims at (see below).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 100 kHz (dB) | +-0.3 at tt, +-0.5 | -0.046 | -0.058 | -0.061 | -0.033 |
| ripple, 20 to 400 kHz (dB), extracted array | <= 0.3 | 0.101 | 0.106 | 0.118 | 0.103 |
| attenuation at 1.4 MHz (dB) | >= 32 (38 stretch) | 46.6 | 46.9 | 46.7 | 46.5 |
| attenuation at 2.5 MHz (dB) | >= 32 (38 stretch) | 41.1 | 40.8 | 41.0 | 41.3 |
| HD3, 100 kHz, 1 Vpp (dBc) | <= -60 (-70 stretch) | -91.5 | -90.6 | -68.3 | -79.9 |
| supply power (mW) | <= 3.2 at tt | 3.05 | | | |
| in-band noise estimate (uVrms) | <= 120 at tt and ss_hot | 96.5 | 105.9 | | |
| output offset sigma, 25 samples (mV) | <= 4 at tt | 2.10 | | | |
| gain sigma at 300 kHz, model, 30 samples (dB) | <= 0.08 at tt | 0.0018 | | | |
| model minus transistors at 300 kHz (dB) | <= 0.1 | 0.041 | 0.026 | 0.010 | 0.052 |
| phase margin OTA 1, 2, 3 (deg) | >= 60 | 91.2, 77.2, 91.4 | 94.8, 77.0, 95.0 | 99.1, 78.7, 100.9 | 88.8, 77.0, 89.2 |
| CM phase margin OTA 1, 2, 3 (deg) | >= 45 | 88.1, 80.8, 87.6 | 88.2, 80.5, 88.1 | 88.2, 80.8, 88.9 | 87.7, 81.1, 87.2 |
| start-up with the sequencer (us) | <= 10 | 8.07 | 8.08 | 8.70 | 8.20 |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| sequencer setup and hold slack, slow and fast corners (ns) | >= 0 | 90.74, 0.278 | | | |
| sequencer route violations | 0 | 0 | | | |
| tone gain after start-up (dB) | +-0.5 | -0.043 | -0.061 | -0.069 | -0.033 |
| OTA 1 offset gain, transistors over model | 0.9 to 1.1 at tt | 1.004 | | | |
| worst Ron, signal gate / summing-node switch (Ohm) | <= 1500 / 1000 | 551 / 447 | 825 / 709 | 1254 / 483 | 362 / 282 |
| step residual at 54 ns, OTA 1, 2, 3 (%) | <= 0.05 | 0.159, 0.233, 0.0086 | 0.780, 0.923, 0.129 | 0.418, 0.398, 0.113 | 0.014, 0.031, 0.0005 |

The last four rows and the OTA 2 hold-phase margins (the same figures as OTA 2 above) are the project's own.
The noise row is an estimate from .noise runs of each OTA in its phase networks with the kT/C of every
switched branch, and says so, because ngspice has no periodic noise analysis. The sequencer's slacks are the
worst over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The
start-up bench runs the sequencer's RTL in Icarus through ngspice's d_cosim, with en rising at 1 us once the
supply is up. The sequencer holds int_clr for 64 cycles after bias_en rises, which covers the bias cell's
settling, and raises ready 8 cycles after int_clr falls (in the CI run of f676f00 they were 16 and 64, and ready
rose at 11.26 us at every corner). The clear bench sends two clear requests through the same RTL while a tone
runs through the settled filter. The step residual misses its target at every
corner but ff_cold, after three recorded attempts, while every response row holds. The HD3 stretch goal is
missed at ss_cold. `signoff/pending` lists these open rows with their reasons.

The model's long records (`make spectra` on d6cc1e3 and `make yield` on 5f65b47, outside CI) are in
`doc/model_runs.rst`. The model's in-band noise reads 93.8 uVrms at tt and 99.1 uVrms at ss_hot, against the
noise bench's transistor estimate of 96.5 and 105.9, and every one of 2000 capacitor-mismatch samples of the
model meets ripple, attenuation and gain. The datasheet is
`doc/datasheet.rst`.

### Capacitor array

`layout/caps.py` draws the 866 units of all three integrators, each branch's p and n halves about a common
centroid within its integrator, inside a ring of dummies on vss, with the summing-node tracks of each half
kept apart from the driven tracks by vss strips. The array's own configuration, `signoff/warlet_caps.toml`,
passed DRC, LVS and extraction in the same CI run.

| figure | limit | value |
|---|---|---|
| area (CELL.area_um2) | | 76 807 um2 (461.36 x 166.48 um) |
| worst differential ratio error of a branch to its integrating capacitor, extracted (%) | <= 0.05 | 0.0002 |

![capacitor array](doc/warlet_caps.png)

### Planted faults

| fault | patch | caught by |
|---|---|---|
| CMFB sense capacitors joined to vcm | `tests/faults/cmfb_sense_on_vcm.patch` | row `pm_cm_ota1`: the common-mode loop is open on phi1 and prints a zero margin |
| one C2' unit on the other half's top plate | `tests/faults/c2p_unit_on_wrong_top.patch` | LVS of the drawn array |
| every OTA's NMOS cascode gates on vbn instead of vbnc | `tests/faults/ota_cascode_gate_on_vbn.patch` | row `gain_sigma`: the OTA gain falls to 12 to 60 and varies with mismatch, and the model's gain sigma at 300 kHz reads 1.26 dB |
| int_clr released on the edge where bias_en rises | `tests/faults/seq_int_clr_early.patch` | row `seq_bench`: 28352 failures |

All four were caught in the CI run of f676f00.

### Crossings

The short block benches also ran at the crossings of the specification's ranges that the locked corners
leave out (`make crossings` on 673ee0a, outside CI). Every block works at every crossing. Beyond the step
residual, which misses there as at the locked corners, one target is missed: the clock generator's
non-overlap reads 1.60 and 1.62 ns at ff, -40 C, 1.9 V with high passives, against the plan's 2 ns. It
stands in `signoff/pending`. The full table is in `doc/crossings.rst`.

### Run time of the benches

Wall time of each bench in the CI run of f676f00, with eight runs sharing the machine.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| response | 540 s | 468 s | 507 s | 724 s |
| hd3 | 337 s | 281 s | 248 s | 351 s |
| startup | 198 s | 179 s | 201 s | 262 s |
| model_agree | 159 s | 171 s | 167 s | 273 s |
| settling | 55 s | 44 s | 46 s | 79 s |
| stability | 44 s | 49 s | 38 s | 70 s |
| noise | 49 s | 40 s | | |

The offset bench runs 25 samples at tt (about 73 s each) and model_mc 30 (about 23 s each). The spec check
took 1109 s, about the sum of all bench runs (8360 s) over eight cores, and the faults check 356 s, most of
it the 30 samples of model_mc under the cascode fault, which signoff runs on two cores. Three causes of the
earlier 1924 s (CI run of 3e97fe1) were found and removed, each recorded under CI wall time in
`doc/failures.rst`: any XSPICE instance made ngspice lower its truncation tolerance from 7 to 1 in the
start-up deck; the kit's 0.15 um NMOS with fingers of 0.7 um or more needed about twice the Newton iterations
at ff, -40 C, which the clock generator's drivers now avoid with 0.5 um fingers; and the settling run that
three benches start from kept every node. The CI run of 8baa325, whose offset runs were 2 us longer, took
1686 s: its offset runs took 2809 s against 1818 s here, and its other bench runs 7557 s against 6541 s for
the same decks, which is how much this machine varied between the two runs.

## Use

| command | what it does |
|---|---|
| `make` | regenerates the branch table, the array and integrator netlists, the drawn array, the bench stimuli and the sequencer's netlists, then runs the response bench at tt |
| `make test` | checks that every generated file equals its generator's output, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | runs the short block benches at the crossings of the specification's ranges (outside CI) and rewrites the crossings table |
| `make spectra`, `make yield` | the model's long spectra at tt and ss_hot and its capacitor-mismatch yield at tt (outside CI), recorded in `doc/model_runs.rst` |
| `make datasheet` | the supply power by block, the area estimate, the datasheet's plots, its electrical table and the OTAs' operating-point tables, from the run folder of the last `signoff run` (`SIGNOFF_RUN`) |
| `make op-table` | the OTAs' operating-point tables alone, from op runs at tt and ss_cold |
| `make seq-test`, `make seq-bench`, `make seq-flow` | the sequencer's testbenches in Icarus, its bench and its OpenROAD flow through `signoff sim` |
| `make doc/warlet_caps.png` | renders the drawn array |
| `make startup`, `make doc/startup_cm.png` | the start-up bench at tt, and its common-mode traces from that run |

The project needs these tools on the path: ngspice 45 with the SKY130 kit under `$PDK_ROOT` and Icarus's
ngspice plug-in for d_cosim, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`,
GNU make, Python 3.11 with numpy, scipy, pytest, pyyaml and the klayout module (matplotlib for the plots), and
`signoff`, the sign-off command that judges every row of the specification. A run of `signoff run` is signed
off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason, which is the state of this design. `.ci/run` installs the Python packages,
installs Icarus and Yosys where they are missing, checks for OpenROAD and its flow, and runs `make test`.

## Sources

| path | contents |
|---|---|
| `model/coefficients.py` | elliptic prototype, ladder fit, rounding search, ideal z-domain response and charge transfers of the branch table |
| `model/branches.csv` | the branch table (generated by `model/coefficients.py`) |
| `model/tones.py` | tone extraction on exact bins of a coherent record, read just before smp's falling edge |
| `model/charge.py`, `model/parameters.py` | the charge model of the three integrators and the reader of its parameter file |
| `model/spectra.py`, `model/yield_run.py` | the model's long spectra and its capacitor-mismatch yield |
| `rtl/warlet_seq.sv` | the wake-up sequencer, with its synthesis script and SPICE writer in `rtl/` and its testbenches in `tests/rtl/` |
| `cells/*.spice` | leaf blocks by hand, and the integrators, core and array netlist generated by `cells/ladder.py` |
| `layout/caps.py` | draws the capacitor array from the branch table into `build/layout/warlet_caps.gds` |
| `layout/render.py` | renders the drawn array into `doc/warlet_caps.png` |
| `benches/` | ngspice decks, their post-processing scripts, the command benches (stability, noise, settling, op, caps_ratio, the model's block benches, model_agree, model_mc, offset_shift, seq_bench, seq_flow), the crossings configuration and the configuration of the runs behind the datasheet |
| `signoff/` | the sign-off configurations of the filter and the array, the locked limits and the pending list |
| `tests/` | unit tests, and in `tests/faults/` the patches of the planted faults |
| `doc/design_review.rst` | design-review findings with their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/crossings.rst` | the block benches at the crossings of the specification's ranges |
| `doc/datasheet.rst` | the datasheet, with its plots and its generated electrical table |
| `doc/model_runs.rst` | the model's long records (generated by `benches/model_runs.py`) |
