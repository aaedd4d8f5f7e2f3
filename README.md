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
estimated for each wire from the array's edge to its switches, and the ADC load that the datasheet's
electrical characteristics name. Model figures come from the charge model
(`model/charge.py`) with its parameters from block benches at the same corner in the same run, and
sequencer figures from its RTL, its synthesized gates and its routed layout. All figures are from the
`signoff run` that `.ci/run` made on a clean clone of commit 14e5e2d on 2026-12-25. It ended SIGNOFF OPEN
for the filter and SIGNOFF PASS for the array, and `.ci/run` took 1109 s of wall time on 8 cores (spec check
862 s, faults check 216 s).

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 100 kHz (dB) | +-0.3 at tt, +-0.5 | -0.053 | -0.091 | -0.074 | -0.037 |
| ripple, 20 to 400 kHz (dB), extracted array | <= 0.3 | 0.107 | 0.115 | 0.147 | 0.100 |
| attenuation at 1.4 MHz (dB) | >= 32 (38 stretch) | 46.8 | 47.5 | 47.0 | 46.6 |
| attenuation at 2.5 MHz (dB) | >= 32 (38 stretch) | 40.8 | 40.7 | 40.8 | 41.0 |
| HD3, 100 kHz, 1 Vpp (dBc) | <= -60 (-70 stretch) | -79.9 | -77.0 | -65.4 | -78.8 |
| supply power (mW) | <= 3.2 at tt (2.2 project) | 2.155 |  |  |  |
| in-band noise estimate (uVrms) | <= 120 at tt and ss_hot | 98.0 | 106.6 |  |  |
| output offset sigma, 25 samples (mV) | <= 4 at tt | 3.61 |  |  |  |
| gain sigma at 300 kHz, model, 30 samples (dB) | <= 0.08 at tt | 0.0019 |  |  |  |
| model minus transistors at 300 kHz (dB) | <= 0.1 | 0.039 | 0.001 | 0.006 | 0.053 |
| phase margin OTA 1, 2, 3 (deg) | >= 60 | 90.7, 80.2, 90.4 | 93.4, 79.8, 92.4 | 96.8, 81.2, 95.9 | 89.1, 80.4, 89.2 |
| CM phase margin OTA 1, 2, 3 (deg) | >= 45 | 87.8, 81.0, 87.7 | 88.2, 80.9, 88.4 | 88.1, 81.0, 88.8 | 87.2, 81.1, 87.0 |
| start-up with the sequencer (us) | <= 10 (4 project) | 2.33 | 2.58 | 2.70 | 2.20 |
| ready after start-up (us) | <= 6 | 4.76 | 4.76 | 4.76 | 4.76 |
| sequencer testbench failures, unknown outputs after reset | 0, 0 | 0, 0 |  |  |  |
| sequencer setup and hold slack, slow and fast corners (ns) | >= 0 | 90.78, 0.274 |  |  |  |
| sequencer route violations | 0 | 0 |  |  |  |
| tone gain after start-up (dB) | +-0.5 | -0.048 | -0.086 | -0.085 | -0.033 |
| clear: CM excursion until ready (mV) | <= 50 | 14.3 | 14.3 | 19.0 | 20.5 |
| clear: current from vcm during int_clr (uA) | <= 20 | 0.25 | 3.43 | 4.32 | 3.74 |
| clear: tone gain after against before (dB) | +-0.1 | -0.0010 | -0.0014 | -0.0018 | -0.0008 |
| OTA 1 offset gain, transistors over model | 0.9 to 1.1 at tt | 1.004 |  |  |  |
| worst Ron, signal gate / summing-node switch (Ohm) | <= 1500 / 1000 | 551, 447 | 825, 709 | 1254, 483 | 362, 282 |
| thinnest Vds - Vdsat of any OTA device (mV) | >= 0 | 109.8 | 127.6 | 84.8 | 91.2 |
| step residual at 54 ns, OTA 1, 2, 3 (%) | <= 0.05 | 1.42, 1.06, 1.11 | 3.73, 2.80, 3.40 | 2.22, 1.45, 2.17 | 0.350, 0.253, 0.227 |

The supply power row also carries the project's 2.2 mW budget, and the rows from the tone gain after start-up
down, the 4 us start-up and the OTA 2 hold-phase margins (the same figures as OTA 2 above) are the project's
own. The noise row is an estimate from .noise runs of each OTA in its phase networks with the kT/C of every
switched branch, and says so, because ngspice has no periodic noise analysis. The sequencer's slacks are the
worst over the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate. The
start-up bench runs the sequencer's RTL in Icarus through ngspice's d_cosim, with en rising at 1 us once the
supply is up. The sequencer holds int_clr for 20 cycles after bias_en rises and raises ready 8 cycles after
int_clr falls. The clear bench starts the same way and then sends two clear requests through the RTL while a
100 kHz tone runs, the second while the wait after the first is still running.

Each OTA now has a variant of its own, sized for its loop, and the filter draws 2.155 mW at tt against
3.05 mW before. The price is settling and margin elsewhere: the step residuals at 54 ns (pending, as before)
grew about tenfold, HD3 at tt fell from -91.5 to -79.9 dBc, and the offset sigma rose from 2.10 to 3.61 mV
against its 4 mV limit (CI runs of f676f00 and 14e5e2d). The HD3 stretch goal is missed at ss_cold after
three recorded attempts. `signoff/pending` lists these open rows with their reasons.

The model's long records (`make spectra` on d6cc1e3 and `make yield` on 5f65b47, outside CI, on the design
before the OTA variants) are in `doc/model_runs.rst`. The datasheet is `doc/datasheet.rst`.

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
| every OTA's NMOS cascode gates on vbn instead of vbnc | `tests/faults/ota_cascode_gate_on_vbn.patch` | row `gain_sigma`: the OTA gain falls to 12 to 60 and varies with mismatch, and the model's gain sigma at 300 kHz reads 0.55 dB |
| int_clr released on the edge where bias_en rises | `tests/faults/seq_int_clr_early.patch` | row `seq_bench`: 33132 failures |

All four were caught in the CI run of 14e5e2d.

### Crossings

The short block benches also ran at the crossings of the specification's ranges that the locked corners
leave out (`make crossings` on 673ee0a, outside CI). Every block works at every crossing. Beyond the step
residual, which misses there as at the locked corners, one target is missed: the clock generator's
non-overlap reads 1.60 and 1.62 ns at ff, -40 C, 1.9 V with high passives, against the plan's 2 ns. It
stands in `signoff/pending`. The full table is in `doc/crossings.rst`.

### Run time of the benches

Wall time of each bench in the CI run of 14e5e2d, with eight runs sharing the machine.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| response | 279 s | 280 s | 279 s | 406 s |
| hd3 | 155 s | 153 s | 162 s | 207 s |
| clear | 178 s | 174 s | 187 s | 252 s |
| startup | 118 s | 118 s | 126 s | 164 s |
| model_agree | 145 s | 141 s | 139 s | 186 s |
| settling | 40 s | 38 s | 41 s | 51 s |
| stability | 37 s | 34 s | 39 s | 48 s |
| op | 24 s | 25 s | 26 s | 39 s |
| noise | 39 s | 31 s | | |

The offset bench runs 25 samples at tt (1029 s in all) and model_mc 30 (562 s in all). All bench runs took
6133 s together, and the spec check 862 s. The clear bench first started from a biased operating point and
needed 2.6 times the Newton iterations per time point at ff_cold, which put the CI run of 4112c68 over the
30 minutes. It now starts from zero supply, as the start-up bench does (design failures, CI wall time).
A run on two cores was not made.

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
