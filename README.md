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

Every figure below comes from the transistor-level schematic netlists, with the capacitor array as
schematic MIM units and estimated wire loads. Nothing is extracted yet and the behavioural model is not
built, so no figure comes from either. All figures are from the `signoff run` that `.ci/run` made on a clean
clone of commit 2e50018 on 2026-12-24. It ended SIGNOFF OPEN, and `.ci/run` took 1259 s of wall time on 8 cores.
The same `signoff run` on two cores (`taskset -c 0,1`, `-j 2`) took 2849 s and printed the same figures.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 100 kHz (dB) | +-0.3 at tt, +-0.5 | 0.034 | -0.037 | -0.046 | 0.058 |
| ripple, 20 to 400 kHz (dB) | <= 0.3 | 0.105 | 0.125 | 0.126 | 0.107 |
| attenuation at 1.4 MHz (dB) | >= 32 (38 stretch) | 47.0 | 48.1 | 47.1 | 46.6 |
| attenuation at 2.5 MHz (dB) | >= 32 (38 stretch) | 40.9 | 40.6 | 40.9 | 41.1 |
| HD3, 100 kHz, 1 Vpp (dBc) | <= -60 (-70 stretch) | -71.2 | -88.4 | -67.1 | -79.1 |
| supply power (mW) | <= 3.2 at tt | 2.51 | | | |
| in-band noise estimate (uVrms) | <= 120 at tt and ss_hot | 85.7 | 92.7 | | |
| output offset sigma, 25 samples (mV) | <= 4 at tt | 2.53 | | | |
| phase margin OTA 1, 2, 3 (deg) | >= 60 | 89.9, 80.0, 90.4 | 92.8, 80.4, 93.1 | 96.1, 81.3, 97.6 | 87.9, 79.4, 88.7 |
| CM phase margin OTA 1, 2, 3 (deg) | >= 45 | 84.4, 72.1, 83.9 | 85.9, 72.3, 86.8 | 88.8, 72.7, 90.6 | 84.1, 71.9, 82.8 |
| start-up (us) | <= 10 | 4.83 | 4.70 | 5.83 | 5.20 |
| tone gain after start-up (dB) | +-0.5 | 0.034 | -0.042 | -0.056 | 0.057 |
| worst Ron, signal gate / summing-node switch (Ohm) | <= 1500 / 1000 | 551 / 447 | 825 / 709 | 1254 / 483 | 362 / 282 |
| step residual at 54 ns, OTA 1, 2, 3 (%) | <= 0.05 | 1.01, 1.02, 0.23 | 3.12, 2.91, 1.18 | 1.67, 1.40, 0.82 | 0.16, 0.19, 0.02 |

The last three rows and the OTA 2 hold-phase margins (the same figures as OTA 2 above) are the project's own.
The step residual misses its target at every corner but ff_cold, while every response row holds. The
HD3 stretch goal is missed at ss_cold. The model rows (gain sigma at 300 kHz and model agreement) and the
sequencer rows have no bench yet. `signoff/pending` lists all of these with every other open item.

### CPU time of the benches

One corner (tt) each, single-threaded, measured with `/usr/bin/time` around `signoff sim` on 2026-12-23,
before the CMFB capacitors grew to 1 pF, while other simulations shared the machine. The ff_cold runs of
the transient decks take about three times as long (the start-up bench took 544 s there). The budget is the
plan's.

| bench | CPU | budget |
|---|---|---|
| response | 5.6 min | 5 min |
| hd3 | 2.9 min | 2.5 min |
| offset | 64 s a sample (25 samples) | 50 s a sample |
| startup | 2.6 min | 2 min |
| stability | 29 s | 1 min |
| noise | 27 s | 1 min |
| settling | 35 s | |
| switch_ron | 1 s | |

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
