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
built, so no figure comes from either. The figures were printed by `signoff sim signoff/warlet.toml BENCH
--corner CORNER` on commit 8df5369 with the working-tree changes that followed it (bench numerics and the
CMFB work are listed in `doc/failures.rst`), on 2026-12-23. The final `signoff run` of the same sources is
the judge. The limits are those of the locked specification.

| row | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain at 100 kHz (dB) | +-0.3 at tt, +-0.5 | 0.043 | 0.019 | 0.029 | 0.056 |
| ripple, 20 to 400 kHz (dB) | <= 0.3 | 0.107 | 0.110 | 0.120 | 0.108 |
| attenuation at 1.4 MHz (dB) | >= 32 (38 stretch) | 46.7 | 47.4 | 46.7 | 46.6 |
| attenuation at 2.5 MHz (dB) | >= 32 (38 stretch) | 41.0 | 40.7 | 41.0 | 41.2 |
| HD3, 100 kHz, 1 Vpp (dBc) | <= -60 (-70 stretch) | -73.0 | -77.2 | -71.1 | -72.5 |
| supply power (mW) | <= 3.2 at tt | 2.51 | 2.37 | 2.36 | 2.66 |
| in-band noise estimate (uVrms) | <= 120 at tt and ss_hot | 88.7 | 96.2 | | |
| output offset sigma (mV) | <= 4 at tt, 25 samples | OFFSET_TT | | | |
| phase margin OTA 1, 2, 3 (deg) | >= 60 | 90.9, 74.2, 91.1 | 95.0, 74.5, 94.6 | 99.5, 75.8, 100.6 | 88.2, 73.4, 88.9 |
| CM phase margin OTA 1, 2, 3 (deg) | >= 45 | 88.3, 83.5, 87.7 | 86.8, 82.7, 85.9 | 83.6, 83.5, 82.6 | 88.9, 85.1, 88.4 |
| start-up (us) | <= 10 | STARTUP_TT | STARTUP_SS_HOT | STARTUP_SS_COLD | STARTUP_FF_COLD |
| tone gain after start-up (dB) | +-0.5 | TONE_TT | TONE_SS_HOT | TONE_SS_COLD | TONE_FF_COLD |
| worst Ron, signal gate / summing-node switch (Ohm) | <= 1500 / 1000 | 551 / 447 | 825 / 709 | 1254 / 483 | 362 / 282 |
| step residual at 54 ns, OTA 1, 2, 3 (%) | <= 0.05 | 0.18, 0.28, 0.010 | 0.93, 1.11, 0.12 | 0.33, 0.33, 0.038 | 0.016, 0.034, 0.002 |

The model rows (gain sigma at 300 kHz and model agreement) and the sequencer rows have no bench yet, and
`signoff/pending` lists them with every other open item. The step residual misses its 0.05 % target at
ss_hot and, for OTAs 1 and 2, at tt and ss_cold, while every response row holds.

### CPU time of the benches

One corner (tt) each, single-threaded, measured with `/usr/bin/time` around `signoff sim` while other
simulations shared the machine. The budget is the plan's.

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

WALL_TIME

## Use

| command | what it does |
|---|---|
| `make` | regenerates the branch table, the array and integrator netlists and the bench stimuli, then runs the response bench at tt |
| `make test` | checks that every generated file equals its generator's output, runs the unit tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

The project needs these tools on the path: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, GNU make,
Python 3.11 with numpy, scipy and pytest, and `signoff`, the sign-off command that judges every row of the
specification. A run of `signoff run` is signed off only when its last line is `SIGNOFF PASS`. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending` with its reason, which is the state of this
first cut. `.ci/run` installs the Python packages and runs `make test`.

## Sources

| path | contents |
|---|---|
| `model/coefficients.py` | elliptic prototype, ladder fit, rounding search, ideal z-domain response of the branch table |
| `model/branches.csv` | the branch table (generated by `model/coefficients.py`) |
| `model/tones.py` | tone extraction on exact bins of a coherent record, read at smp's falling edge |
| `cells/*.spice` | leaf blocks by hand, and the integrators, core and array generated by `cells/ladder.py` |
| `benches/` | ngspice decks, their post-processing scripts and the command benches (stability, noise, settling) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst` | design-review findings with their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met on the way, with cause and fix |
