# Warlet

Warlet is a fully differential third-order elliptic switched-capacitor ladder lowpass on SKY130. It passes
20 to 400 kHz with unity gain, is clocked at 8 MHz, and sits between the mixer and the SAR ADC of a
narrowband IoT receiver. The ladder is the exact bilinear SC realisation of a doubly terminated LC prototype
with state variables V1, I2 and V3, built from three PMOS-input folded-cascode OTAs with switched-capacitor
common-mode feedback, transmission-gate and NMOS switches, a two-phase non-overlapping clock generator, a
cascode bias block fed from a 10 uA bench current, and an array of 5 x 5 um cap_mim_m3_1 units.

```
   inp --1k--+                                                             +--> outp --+
   inn --1k--+--> [ integrator 1 ] --> [ integrator 2 ] --> [ integrator 3 ]--+--> outn --+--> ADC 2 pF
                      V1, OTA 1          I2, OTA 2           V3, OTA 3                       (on smp)
                      ^   ^    C2' coupling (unswitched)        ^    ^
                      +---+------------------------------------+----+
   warlet_bias:   ibias, en  -> vbn vbnc vbp vbpc, vcmi (OTA input common mode, about 0.45 V)
   warlet_clkgen: clk, en    -> phi1 phi2, early phi1e phi2e, complements, smp = phi1
   warlet_caps:   every capacitor of the three integrators, one instance per unit
```

## Results

Every figure below comes from transistor-level schematic netlists of the OTAs, CMFBs, switches, clock
generator and bias, with the capacitor array drawn and extracted (`parasitics = "c"`) and 10 fF estimated
for each wire from the array's edge to its switches. The behavioural model is not built, so no figure
comes from it. All figures are from the `signoff run` that `.ci/run` made on a clean clone of commit
51fba44 on 2026-12-24. It ended SIGNOFF OPEN for the filter and SIGNOFF PASS for the array, and `.ci/run`
took 1441 s of wall time on 8 cores. The critical path is the response bench at ff_cold, 1288 s. The
commits after 51fba44 change only documents, the pending list and the settling rows' configuration, after which
the row `settle_ota1` alone was rerun (`signoff run --only spec --items=settle_ota1`) and stood open as listed.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 100 kHz (dB) | +-0.3 at tt, +-0.5 | -0.044 | -0.065 | -0.071 | -0.040 |
| ripple, 20 to 400 kHz (dB), extracted array | <= 0.3 | 0.104 | 0.110 | 0.116 | 0.107 |
| attenuation at 1.4 MHz (dB) | >= 32 (38 stretch) | 46.6 | 47.0 | 46.7 | 46.5 |
| attenuation at 2.5 MHz (dB) | >= 32 (38 stretch) | 41.1 | 40.8 | 41.0 | 41.3 |
| HD3, 100 kHz, 1 Vpp (dBc) | <= -60 (-70 stretch) | -87.0 | -83.0 | -68.7 | -78.3 |
| supply power (mW) | <= 3.2 at tt | 3.05 | | | |
| in-band noise estimate (uVrms) | <= 120 at tt and ss_hot | 96.5 | 105.9 | | |
| output offset sigma, 25 samples (mV) | <= 4 at tt | 2.10 | | | |
| phase margin OTA 1, 2, 3 (deg) | >= 60 | 91.2, 77.3, 91.4 | 94.8, 77.0, 95.0 | 99.1, 78.7, 100.9 | 88.8, 77.0, 89.2 |
| CM phase margin OTA 1, 2, 3 (deg) | >= 45 | 88.1, 80.8, 87.6 | 88.2, 80.6, 88.1 | 88.2, 80.8, 88.9 | 87.7, 81.1, 87.2 |
| start-up (us) | <= 10 | 7.33 | 7.33 | 7.95 | 7.45 |
| tone gain after start-up (dB) | +-0.5 | -0.045 | -0.064 | -0.067 | -0.041 |
| worst Ron, signal gate / summing-node switch (Ohm) | <= 1500 / 1000 | 551 / 447 | 825 / 709 | 1254 / 483 | 362 / 282 |
| step residual at 54 ns, OTA 1, 2, 3 (%) | <= 0.05 | 0.159, 0.233, 0.0086 | 0.780, 0.923, 0.129 | 0.418, 0.398, 0.113 | 0.014, 0.031, 0.0005 |

The last three rows and the OTA 2 hold-phase margins (the same figures as OTA 2 above) are the project's own.
The noise row is an estimate from .noise runs of each OTA in its phase networks with the kT/C of every
switched branch, and says so, because ngspice has no periodic noise analysis. After start-up the output common modes sit within 5 mV of
vcm at every corner. The step residual misses its target at every corner but ff_cold, after three recorded
attempts, while every response row holds. The HD3 stretch goal is missed at ss_cold. The model rows (gain
sigma at 300 kHz and model agreement) and the sequencer rows have no bench yet. `signoff/pending` lists all
of these with every other open item.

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

Both were caught in the CI run of 51fba44.

### Crossings

The short block benches also ran at the crossings of the specification's ranges that the locked corners
leave out (`make crossings` on f1d0c8c, outside CI). Every block works at every crossing. Beyond the step
residual, which misses there as at the locked corners, one target is missed: the clock generator's
non-overlap reads 1.53 and 1.65 ns at ff, -40 C, 1.9 V with high passives, against the plan's 2 ns. It
stands in `signoff/pending`. The full table is in `doc/crossings.rst`.

### Run time of the benches

Wall time of each bench in the CI run of 51fba44, with eight runs sharing the machine.

| bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| response | 446 s | 464 s | 464 s | 1288 s |
| hd3 | 328 s | 246 s | 285 s | 704 s |
| startup | 193 s | 189 s | 205 s | 587 s |
| settling | 49 s | 47 s | 60 s | 130 s |
| stability | 44 s | 40 s | 38 s | 107 s |
| noise | 44 s | 38 s | | |

The offset bench runs 25 samples at tt, and the planted circuit fault reruns the stability bench at every
corner (102 s). ngspice needs about 13 Newton iterations a time point at ff_cold against 5.5 at tt, which
makes ff_cold the slowest corner of every transient bench.

## Use

| command | what it does |
|---|---|
| `make` | regenerates the branch table, the array and integrator netlists, the drawn array and the bench stimuli, then runs the response bench at tt |
| `make test` | checks that every generated file equals its generator's output, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | runs the short block benches at the crossings of the specification's ranges (outside CI) and rewrites the crossings table |
| `make doc/warlet_caps.png` | renders the drawn array |

The project needs these tools on the path: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, GNU make,
Python 3.11 with numpy, scipy, pytest and the klayout module, and `signoff`, the sign-off command that judges
every row of the specification. A run of `signoff run` is signed off only when its last line is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason,
which is the state of this design. `.ci/run` installs the Python packages and runs `make test`.

## Sources

| path | contents |
|---|---|
| `model/coefficients.py` | elliptic prototype, ladder fit, rounding search, ideal z-domain response and charge transfers of the branch table |
| `model/branches.csv` | the branch table (generated by `model/coefficients.py`) |
| `model/tones.py` | tone extraction on exact bins of a coherent record, read just before smp's falling edge |
| `cells/*.spice` | leaf blocks by hand, and the integrators, core and array netlist generated by `cells/ladder.py` |
| `layout/caps.py` | draws the capacitor array from the branch table into `build/layout/warlet_caps.gds` |
| `layout/render.py` | renders the drawn array into `doc/warlet_caps.png` |
| `benches/` | ngspice decks, their post-processing scripts, the command benches (stability, noise, settling, caps_ratio) and the crossings configuration |
| `signoff/` | the sign-off configurations of the filter and the array, the locked limits and the pending list |
| `tests/` | unit tests, and in `tests/faults/` the patches of the planted faults |
| `doc/design_review.rst` | design-review findings with their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
| `doc/crossings.rst` | the block benches at the crossings of the specification's ranges |
