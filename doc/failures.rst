Design failures
===============

Each entry gives what failed, its cause and the fix. Attempts at a limit that is still missed are numbered.
Figures come from ngspice on the schematic netlists, from ``signoff sim`` runs of the named bench and corner
or from decks of the named block alone, made on 2026-12-23 and 2026-12-24 at the commit before each fix.
Figures on the capacitor array say whether they come from its extraction.
Figures called ideal or the branch table's are computed by model/coefficients.py.

Coefficients
------------

- **Half-period input sampling.** The first branch table doubled the input as a direct branch and a delayed
  branch of Cs each. For a continuous-time input the delayed branch samples vin at the end of phi1, half a
  period before the direct one, so the input factor became 1 + z^-1/2 instead of 1 + z^-1. The ideal ripple
  rose to 0.14 dB and the attenuation fell to 38.5 dB near 2.5 MHz, and no rounded set passed the
  acceptance. Fix: a direct branch of 2Cs and a floating branch of -Cs, which is dumped on phi2 and never
  reset, so both samples are taken at the end of phi2 (see P-1 in the design review).
- **Slow search.** The first rounding search solved the ladder one frequency at a time over a fixed grid
  and ran for 9.7 minutes. Fix: the charge equations are solved for all frequencies at once, and the search
  draws 4000 seeded points, which takes about 12 s.

Netlists
--------

- **V2 shorted to the output.** The generated integrator 2 took the output V3 as a source under its core
  names outp and outn, which are also its own output ports. The repeated port names joined V2 to V3, so OTA 2
  and OTA 3 fought each other, the summing nodes of integrators 2 and 3 swung by 0.1 V and a 100 kHz tone
  came out 4.8 dB low. Fix: sources keep local names (v3p, v3n) inside an integrator, and
  ``tests/test_ladder.py`` refuses a subcircuit that repeats a port.

Switches and amplifiers
-----------------------

- **Standard PMOS in the transmission gate.** With pfet_01v8 beside the lvt NMOS the gate reads 19 kOhm
  (6/12 um) and 5.8 kOhm (20/40 um) at ss, -40 C, 1.7 V near mid-supply, against 1.5 kOhm. Fix:
  pfet_01v8_lvt at 14/0.35 um, 1.25 kOhm there.
- **PMOS input pair at 0.45 V.** pfet_01v8 has \|Vth\| near 1 V, so it cannot take an input common mode of
  0.45 V. Fix: pfet_01v8_lvt for the pair and the PMOS cascodes.
- **OTA offset, attempt 1.** The first cut reached 1.26 mV input offset sigma (20 tt_mm seeds), the second
  1.06 mV, against the 0.8 mV target for OTA 1. Cause: the input pair (0.86 mV) dominates, and twice its
  area would give about 2 pF per input and a lower feedback factor. The target for OTAs 2 and 3 is met.

- **Output common mode off vcm.** With sense and refresh capacitors of 150 fF the settled output common modes
  sat up to 25 mV above vcm at ff_cold (18 mV at tt in the start-up bench), so the start-up row counted the
  filter as never settled there. Switch charge injection was ruled out: ideal CMFB switches made the error
  slightly larger. The cause is the 3.4 pF of sink gates on the CMFB node, which take about 7 fC in one phase
  and give it back in the other. Against only 300 fF of sense capacitance that moves the output common mode
  by about Cgate/(2 Csense) times the change of the CMFB node. Fix: sense capacitors of 1 pF and refresh
  capacitors of 500 fF. The start-up bench now reads -4.6 to +6.6 mV over the four corners. The outputs
  carry 1 pF more each, and the common-mode margin of OTA 2 at tt fell from 83 to 72 degrees. The extra load
  also slows every OTA: the step residual at 54 ns rose from 0.18 to 1.0 % for OTA 1 at tt and from 0.93 to
  3.1 % at ss_hot, and the ripple at ss_hot from 0.11 to 0.13 dB. The response rows still hold, and the
  start-up row is a limit of the specification, so the larger capacitors stay.

- **Common modes thrown to ground when the wake-up clear ended.** While int_clr was high the clamped outputs
  sat about 150 mV under vcm and the clamps drew about 1.2 mA from vcm (60 mV across the bench's 50 Ohm).
  When int_clr fell at 3.26 us all three output common modes fell to 0 V, stayed there to about 5 us, rose to
  1.09 V and settled at 8.08 us, and ready rose at 11.26 us (``startup`` at tt on 2beaada). Cause: after
  bias_en rises, vbp comes down from vdd only at the 10 uA of the bias cell's reference leg, about 0.3 V/us
  into the PMOS gates of the three OTAs, and settles 5 to 7 us later. Until then the PMOS tails and loads
  are nearly off while the vbn three quarters of every folding sink are on, so each output is pulled down
  through its clamp, the CMFB replica's vref stays near 0 V, and the refresh takes cmfb there as well. At the
  release the outputs have no load current to hold them and wait at ground for vbp. Holding cmfb at vref
  during the clear does not help by itself: released at 2.26 us with that change, the outputs fell to 0 V in
  the same way (scratch copy of the same start-up deck at tt, with an 8-cycle wake-up). Fix: each CMFB ties
  cmfb to its replica level while int_clr is high, so the sense and refresh capacitors hold their balanced
  charge, and the sequencer holds int_clr for 64 cycles after bias_en rises, which is past the bias cell's
  settling at every corner. The common modes now come within 20 mV of vcm under the clamps at 6.70 us at tt
  and ff_cold, 6.83 us at ss_hot and 7.83 us at ss_cold, move by at most 3.7 mV at the release at 9.26 us
  (to the loop's own offset of a few millivolts), and ready rises 8 cycles later at 10.26 us (``startup`` at
  every corner on e162bef). The tie is what lets the common modes settle under the clamps: with the same
  counts and the former CMFB, whose refresh moves cmfb by only about 15 % of its error a period, they were
  still 20 mV off vcm at 8.0 us, settled at 8.2 us and stepped by 5 mV at the release (``startup`` at tt on a
  copy of 777c126 with the CMFB of 2beaada). In a clear of the settled filter the two read the same,
  14.25 mV and 0.55 against 0.60 uA (``clear`` at tt, same copy). Start-up within 4 us
  and ready within 6 us need vbp brought down faster inside the bias cell. In a scratch copy of the start-up
  deck at tt with the bias cell's PMOS reference leg at four times its width and current, vbp settled about
  2 us after bias_en instead of about 6 us, but the rows were not run with it.
- **Start-up within 4 us, attempts 1 to 4.** The rows ``startup_fast`` (4 us) and ``ready_time`` (6 us) need
  the bias settled about 2 us after bias_en. Scratch copies of the start-up deck with the bias cell edited,
  each run to 6 us, gave these results (schematic transistors with the extracted array, commits 46137fa to
  ea80ba0, OTA of 2beaada unless said).

  - Attempt 1: a detector on vbp (one finger of the reference PMOS against a 1 uA sink) turns on a boost
    NMOS of W/L 1/1 until vbp is about 60 mV above its level. vbp fell in 0.25 us but overshot 24 mV under
    its level, and the slow recovery moved vref by 23 mV after the release at 3.4 us, which threw the common
    modes 34 mV under vcm. ``startup`` at tt read settle 4.45 us with a 16-cycle wake-up.
  - Attempt 2: a boost of W/L 1/4 on vbp and 1/16 on vbpc. No overshoot, but vbp then approached its level
    with the 10 uA leg's time constant and was still 17 mV above it at the release.
  - Attempt 3: the reference legs at 30 uA (vbp) and 20 uA (vbpc) at their former current densities, with
    the boost of attempt 2. vbp and vbpc settled by 3.0 us at tt, and ``startup`` read 3.45 us at tt with a
    20-cycle wake-up but 4.95 us at ss_cold. Cause at ss_cold: while vbp is still high the vbn fingers of
    each CMFB replica pull vref to ground, and its single diode finger lifted vref and the clamped cmfb node
    back at only 5 uA. Meanwhile the OTAs drove their clamped outputs 600 mV above vcm, and the integrating
    capacitors pumped that charge into vcmi, which decayed over about 1 us through its divider.
  - Attempt 4 (kept): the replica keeps its current density with three of its four sink fingers in the
    diode, so vref returns at 15 uA. The common modes stay within 7 mV of vcm after 2.75 us at ss_cold
    under the clamps and through the release. ``startup`` read settle 2.33, 2.58, 2.70 and 2.20 us and
    ready 4.76 us at tt, ss_hot, ss_cold and ff_cold, with the OTA variants (``signoff sim`` on the cells of deaf0e1).

- **Step residual at 54 ns, attempt 1.** The rows ``settle_ota1`` to ``settle_ota3`` (0.05 %) read 1.01,
  1.02 and 0.23 % at tt and 3.12, 2.91 and 1.18 % at ss_hot (CI run of 2e50018). Cause: 3.4 pF of sink gate
  on the CMFB node forced 1 pF sense capacitors onto every output. Fix tried: the CMFB controls a quarter of
  each sink, the sense pair fell to 500 fF and the refresh capacitors to 250 fF, and each CMFB has its own
  refresh reference. The residuals became 0.37, 0.46 and 0.034 % at tt and 1.53, 1.62 and 0.31 % at ss_hot
  (``settling``, schematic array, commit b3bfa28), so the rows still missed.
- **Step residual at 54 ns, attempt 2.** Cause: OTA 1 and 2 reached about 60 % of the loop bandwidth that a
  5.8 ns time constant needs. Fix tried: an input pair of 640/0.5 um instead of 320/1 um (the same area, so
  the same offset and flicker noise) on a 320 uA tail instead of 240 uA, and 20 fF compensation capacitors.
  On the schematic array the rows were met at tt (0.025, 0.041 and 0.0006 %) and missed at ss_hot (0.28, 0.32
  and 0.042 %) (``settling``, commit 7128304). With the sinks drawn as unit instances and a 750 fF sense
  pair (commit 49f4d82) and the extracted array, they read 0.46, 0.51 and 0.030 % at tt, 1.49, 1.53 and
  0.26 % at ss_hot, 0.76, 0.70 and 0.16 % at ss_cold and 0.078, 0.091 and 0.010 % at ff_cold (commit
  cbe2c1d). The same commit with the schematic array (``--schematic``) reads 0.030, 0.047 and 0.0005 % at
  tt, so the array's wiring now sets the residual. Its extraction puts 172 fF between OTA 1's summing nodes
  and 261 fF between its outputs, and each counts twice for a differential step. The supply power rose from
  2.51 to 3.05 mW at tt against 3.2 mW, which leaves no room for more current.
- **Step residual at 54 ns, attempt 3.** Fix tried: the array's tracks were redrawn so that the halves of a
  net no longer run side by side (see "Array parasitics slowed the amplifiers" below). The residuals became
  0.157, 0.232 and 0.0084 % at tt, 0.78, 0.92 and 0.13 % at ss_hot and 0.42, 0.40 and 0.12 % at ss_cold
  (``settling``, extracted array, commit 1e0eb7d). OTAs 1 and 2 still miss at every corner but ff_cold, and
  OTA 3 at the slow corners. Even on the schematic array OTAs 1 and 2 miss at ss_hot (attempt 2), so the
  rows need either more current than the 3.2 mW supply limit leaves or another OTA topology. They stay
  in the pending list with these figures.

- **Clock non-overlap at ff with high passives.** At the crossing of ff, -40 C, 1.9 V with high resistors
  and capacitors the gaps read 1.53 and 1.65 ns against the plan's 2 to 5 ns, while the early leads read
  1.02 to 1.95 ns over all eight crossings against 1 to 2 ns (``make crossings`` on 06beebd). Three changes
  were tried (``clkgen`` at all eight crossings, schematic, each a local change on 06beebd). Four delay stages in the gap path gave gaps of
  2.49 to 4.72 ns and a lead of 0.92 ns. Two half-length stages ahead of the gap delay gave 2.04 to 3.91 ns
  and a lead of 0.95 ns. The same two stages on the NOR feedback gave 1.89 ns and a lead of 0.98 ns. Cause:
  the inverter delay chain that sets the lead spreads by a factor of 1.9 over the crossings against the
  plan's window of 2, and any change of the edges at ff moves the shortest lead under 1 ns. A delay with less
  spread, for example a stage starved by a copy of the bench current, would serve both the gap and the lead.
  The gap delay is unchanged and the miss stands in the pending list. After the drivers' NMOS went to 0.5 um
  fingers (see CI wall time below) the gaps read 1.60 and 1.62 ns and the leads 1.06 to 1.95 ns
  (``make crossings`` on 673ee0a).

- **Bias resistors without a temperature coefficient.** The cascode level shift (RN) and the vcmi divider
  were res_xhigh_po, whose ngspice model drops its temperature coefficient: alone at tt, 4.3 um of it read
  31.49, 31.50 and 31.48 kOhm at -40, 27 and 85 C. The sinks' drain-source margin at the temperature
  extremes was therefore simulated with a resistor that does not move, and the same model's body term gave
  the false operating points described under Benches. Fix: res_high_po_0p35, 30.7 um for RN and 21 um for
  each divider unit. Alone at tt, RN reads 30.63, 31.51 and 32.54 kOhm at -40, 27 and 85 C, and a .noise
  run gives 22.85 nV/rtHz across it, the thermal noise of 31.5 kOhm. The bias cell alone, at each corner's
  models, reads as follows (old values from commit 2beaada in parentheses):

  - tt: RN 31.51 kOhm (31.49), vcmi 0.446 V (0.446), sink margin Vds - Vdsat 116 mV (116);
  - ss_cold: 33.73 kOhm (36.20), 0.421 V (0.421), 154 mV (174);
  - ss_hot: 35.84 kOhm (36.19), 0.421 V (0.421), 126 mV (129);
  - ff_cold: 27.03 kOhm (26.77), 0.471 V (0.471), 107 mV (105).

  The margin is the least of the three reference sinks (MR, MK, ML). The start-up deck no longer holds the
  divider during its operating point, and neither it nor the harness of the other whole-filter benches
  carries the 1 TOhm node shunts. The start-up bench then read 8.075 us at tt and 8.20 us at ff_cold, with
  ready at 11.261 us, and the noise bench 95.3 uVrms at tt (``startup`` and ``noise``, commit e1019a7). The
  hd3 bench, which runs on the harness, converged at all four corners on the same commit.

- **HD3 at ss_cold.** The hd3 row read -68.3 dBc at ss_cold against -91.5 at tt and -90.6 at ss_hot, under
  the -70 dBc stretch goal (CI run of f676f00). To find the cause, a copy of the hd3 deck ran to 18.2 us and
  took the harmonics from one tone period from 8 us. It read -68.9 dBc at ss_cold, and each candidate was
  changed alone in it (ss_cold, schematic transistors, extracted array, commit 2beaada):

  - every transmission gate an ideal 500 Ohm switch: -83.6 dBc, and V1 from -71.0 to -83.8 dBc;
  - only the four input gates ideal: -73.5 dBc, and V1 at -86.1 dBc;
  - only the ADC's take gates ideal: -70.6 dBc, V1 unchanged;
  - the four input gates as an ideal switch in series with the gate's own static Ron(V) at ss_cold, with no
    capacitance or charge: -68.8 dBc, and V1 at -71.4 dBc.

  Cause: the gates' Ron over the swing. At ss, -40 C, 1.7 V it rises from 234 Ohm at 0.6 V to 1.22 kOhm at
  0.95 V and falls to 720 Ohm at 1.1 V (a DC sweep of the gate alone), because the NMOS turns off before the
  PMOS takes over. In series with the 1 kOhm source the input gate sets the time constant of the input
  branches, and at ss_cold the charge transfer is not complete at the end of a phase (OTA 1 leaves 0.42 % of
  a step at 54 ns), so the lost part follows Ron(V). The input gates carry most of it, but not all: with only
  those four gates at 12/42 um the copy read -65.4 dBc, and with every gate but those four at 12/42 um
  -70.0 dBc, so the larger gates' own charge also counts and the figure is a sum of terms from several gates. Fix tried
  (attempt 1): every signal gate at 12/0.15 um NMOS and 42/0.35 um PMOS, which holds Ron between 116 and
  453 Ohm over the same swing. In the copy, gates of 24/28 um read -70.9 dBc,
  of 12/42 um -72.4 dBc and of 30/35 um -73.4 dBc.
  The 30/35 um gate read -74.6, -78.0, -81.5 and -82.2 dBc at ss_cold, tt, ss_hot and ff_cold (``hd3``,
  commit 16a3d83), but its NMOS loads phi1 and phi2 enough to stretch the early lead at ss_low_passives to
  2.14 ns against the plan's 2 ns (``clkgen`` there), where the 12/42 um gate reads 1.997 ns. With the 12/42 um
  gate the hd3 bench reads -73.8, -77.4, -83.5 and -81.2 dBc at ss_cold, tt, ss_hot and ff_cold (commit
  e1019a7), and the gate's worst switch_ron figure is 453 Ohm, at ss_cold. Both sizes cost HD3 at tt and
  ss_hot against the first gate (-91.5 and -90.6 dBc), which was not traced. The copy at tt read 3.053 mW of
  supply power with the first gate and 3.089 mW with the 30/35 um gate.
- **HD3 at ss_cold, attempts 2 and 3, and the gate restored.** With the OTA variants and the 12/42 um gate
  the hd3 bench read -70.6 dBc at ss_cold (``signoff sim`` on deaf0e1), but the clean-clone CI run of
  4112c68 failed the locked row ``model_agreement`` at ff_cold: 0.1019 dB against 0.1 dB, with the
  transistors at +0.029 dB at 300 kHz and the model at -0.073 dB. Attempt 2 kept the first gate's 6 um NMOS
  with the 42 um PMOS and read -71.2 dBc at ss_cold, but 0.1023 dB of model error at ff_cold. The first gate
  (6/0.15 and 14/0.35 um) read -65.4 dBc and 0.0532 dB (attempt 3, ``hd3`` at ss_cold and ``model_agree``
  at ff_cold on 4112c68 with each gate, schematic transistors, extracted array). The wider PMOS raises the
  transistors' gain by about 0.05 dB while the model, whose block benches leave the gates' own capacitance
  and charge out, does not move. The first gate is restored, because the agreement row is locked and the
  stretch row gates nothing. The stretch goal at ss_cold stays in the pending list with these figures, and
  a model that follows the gates belongs with the model's corner tracking.
- **Margins traded for the power budget.** Between the CI runs of f676f00 and 14e5e2d the supply power at
  tt fell from 3.05 to 2.155 mW, and these margins were lost on the way, every locked row still being met:
  the offset sigma rose from 2.10 to 3.61 mV against 4 mV, HD3 went from -91.5 to -79.9 dBc at tt and from
  -90.6 to -77.0 dBc at ss_hot, the ripple at ss_cold from 0.118 to 0.147 dB, and the step residual of
  OTA 1 from 0.159 to 1.42 % at tt. The rise of the offset sigma was not traced to its cause. The OTA
  variants (2.20 mV with them alone, ``signoff sim offset`` on 1d001a9) account for little of it, so the
  CMFB's clear tie, the replica's new split and the bias cell's wake-up boost, which came later, are the
  first candidates.
- **Supply power, attempt 1.** One OTA cell, sized for the hardest of the three loops, drew 520 uA in each
  integrator, and the whole filter took 3.05 mW at tt against the project's own 2.2 mW (CI run of f676f00).
  Fix tried: one variant per integrator at the same finger W/L and current per finger, with output branches
  of 60 uA and tails of 240, 280 and 160 uA (commit e2f23dc). The filter took 2.117 mW with a gain of
  -0.050 dB, 0.105 dB of ripple and 46.6 and 40.9 dB of attenuation at tt (``response``), HD3 read -66.3 dBc
  at ss_cold (``hd3``) and the noise 94.4 and 102.9 uVrms at tt and ss_hot (``noise``), all on schematic
  transistors with the extracted array. The step residual at 54 ns rose to 2.33, 3.57 and 1.12 % at tt and
  6.22, 8.95 and 3.46 % at ss_hot (``settling``), from 0.159, 0.233 and 0.0086 % at tt. The full-scale step
  slews for most of its rise (29.7, 36.7 and 24.5 ns from 10 to 90 % at tt), and with an output branch of a
  quarter of the tail the rising output slews on 60 uA while the falling one has 120 uA, which throws the
  common mode down until the CMFB brings it back.
- **Supply power, attempt 2.** While an output branch carries no more than half the tail, the differential
  slew rate depends only on the supply current, so the split between tail and output branches was searched
  at each variant's supply current (``settling`` at tt, extracted array, scratch copies of the cells on
  d66c1ba). Residuals at 54 ns:

  .. list-table::
     :header-rows: 1

     * - Tail + output branch fingers
       - OTA 1 (360 uA)
       - OTA 2 (400 uA)
       - OTA 3 (280 uA)
     * - output branch of 24 fingers
       - 2.33 %
       - 3.57 %
       - 1.12 %
     * - 28 fingers
       - 1.59 %
       -
       - 1.32 %
     * - 32 fingers
       - 1.43 %
       - 1.22 %
       - 2.92 %
     * - 36 fingers
       -
       - 1.07 %
       -
     * - 40 fingers
       - 3.09 %
       - 1.36 %
       - 17.7 %

  Fix: OTA 1 on 80 tail and 32 output branch fingers, OTA 2 on 88 and 36, OTA 3 unchanged on 64 and 24
  (commit 1d001a9). With these cells (``signoff sim`` runs on 1d001a9 and the commits after it, schematic
  transistors with the extracted array) the filter takes 2.117 mW at tt. The gain at 100 kHz reads -0.051,
  -0.087, -0.091 and -0.036 dB at tt, ss_hot, ss_cold and ff_cold, the ripple 0.109, 0.118, 0.123 and
  0.103 dB, and the attenuation at least 46.6 dB at 1.4 MHz and 40.7 dB at 2.5 MHz (``response``). HD3 reads
  -80.2, -76.8, -65.3 and -79.4 dBc (``hd3``), against -91.5, -90.6, -68.3 and -79.9 dBc with the single
  cell. The noise reads 98.0 and 106.7 uVrms at tt and ss_hot (``noise``), the output offset sigma 2.20 mV
  over 25 samples (``offset``), the model's gain sigma 0.0018 dB (``model_mc``), OTA 1's offset gain 1.004
  (``offset_shift``), the model 0.038, 0.0007, 0.0062 and 0.053 dB from the transistors (``model_agree``) and the
  start-up 6.58, 6.70, 7.08 and 6.58 us (``startup``), each at tt, ss_hot, ss_cold and ff_cold. The worst differential margin is 79.8 degrees and
  the worst common-mode margin 81.1 degrees over the four corners (``stability``, sweep from 100 Hz, see "A
  slow common-mode pole read as a broken loop" under Benches). The cascode fault on a patched copy still
  fails ``gain_sigma`` with 1.34 dB. The step residuals read 1.43, 1.07 and 1.12 % at tt, 3.78, 2.85 and
  3.46 % at ss_hot, 2.27, 1.49 and 2.23 % at ss_cold and 0.34, 0.25 and 0.22 % at ff_cold (``settling``), so
  the settling rows miss at every corner. Every locked row holds except the HD3 stretch goal at ss_cold, as
  before (the switch and sequencer rows, which the OTAs do not touch, were not rerun). The settling rows stay
  in the pending list, because more current would pass the 2.2 mW budget.

Capacitor array
---------------

- **Floating shields.** In the first drawing the vss strips on the right of each column reached no via, and
  the extraction listed them as nets of their own. Fix: vias from every strip to the dummy ring's plate.
- **Ratio error, attempt 1.** With each track running only from its net's furthest unit to its channel, the
  extracted array missed the ratio row: 0.39 % on one half and 0.17 % differential at tt, against 0.05 %
  (``caps_ratio`` at tt on the extraction). Cause: a met4 track that crosses another unit's capm couples to
  that unit's bottom plate, about 0.37 fF a unit crossed in Magic's extraction of small probe layouts, and
  tracks of different lengths crossed different units. Fix: every track runs the full height of its column,
  so both halves of a branch cross the same units. The differential error is now below 1e-5 %, while one half
  alone still reads up to 0.48 % (ff_cold), which the differential circuit cancels.
- **Array parasitics slowed the amplifiers.** On the extracted array the step residual at 54 ns read 0.46,
  0.51 and 0.030 % for OTAs 1, 2 and 3, against 0.030, 0.047 and 0.0005 % with the schematic array
  (``settling`` at tt). Cause: the p and n tracks of a branch ran side by side at 0.3 um over the whole column,
  which put 140 to 260 fF between the two halves of each integrating capacitor's nets. The vss strip also sat
  beside the n bottoms only, so ci1_n_b carried 100 fF more to vss than ci1_p_b. Fix: a column now holds the
  tracks of one half, a vss split and those of the other half, on each side of the middle shield. Every met4
  lane over the plates adds about 0.15 fF/um to the bottom plates under it, so the splits are drawn only in
  columns with two branches. Bottom tracks stop at their last unit, because they couple only to other bottoms.
  Column -x takes the opposite lane order to column x, except in the two column pairs that the integrating
  capacitor's odd units leave uneven, so the halves stay alike and the differential error stays near zero.
  The residuals fell to 0.157, 0.232 and 0.0084 %, so OTAs 1 and 2 still miss 0.05 % on this array. The
  differential error now reads at most 0.0002 %, and one half alone reads up to 0.35 % (``caps_ratio``,
  ff_cold).
- **Summing-node tracks cut short, again.** To take load off the summing nodes, the tops were stopped at
  their lowest unit and the vss strip between the two halves' tops removed. The wiring on integrator 1's
  summing-node nets fell from 827 to 589 fF a side (448 to 260 fF to vss, 320 to 256 fF to bottoms, 58 to
  72 fF to the other half), summed from the extraction of ``signoff run signoff/warlet_caps.toml`` on
  2beaada with the change. The ratio row failed again, 0.21 % at tt and 0.25 % at ff_cold against 0.05 %
  (c2p_13 -0.21 %, c2p_31 -0.18 %, ci2_1 +0.10 %), because a full-height top couples equally to the p and n
  bottoms it crosses, which cancels in the differential ratio, and a short one does not. The strip's removal
  alone passed the ratio row but moved 117 fF from vss to the other half, which a differential step sees
  twice, so the load a differential step sees rose from 564 to 581 fF. Neither change was kept. The settling
  bench now prints each integrator's extracted wiring load on its summing nodes and outputs.

Benches
-------

- **The ADC's switch read as filter gain.** At 300 kHz the response bench read 0.09 dB above the branch
  table at tt and 0.11 dB at ff_cold. A two-tone copy of the response deck that read both the ADC's held
  value and outp/outn (tt, ss_hot, ff_cold, schematic, commit c576b5c) showed the whole difference in the
  read-out: the held value stood 0.107 dB (tt), 0.095 dB (ss_hot) and 0.124 dB (ff_cold) above the outputs
  themselves, flat over frequency. Cause: the bench's ADC samples without bottom-plate switching, so its
  take switch leaves a charge on the 2 pF that follows the signal. The gate area of the transmission gate
  (5.8 um2) gives about 1.2 %, which is 0.1 dB. Fix: the benches read outp and outn 0.5 ns before smp falls
  and keep the ADC as the load. The gain at 100 kHz at tt went from +0.034 to -0.076 dB, and HD3 at ss_cold
  from -67.1 to -64.1 dBc (``response`` at tt and ``hd3`` at ss_cold, schematic, commit a7a2966, against the CI run of 2e50018).
- **Floating branch noise counted as a lasting charge.** The first noise bench injected the kT/C of the
  floating input branch as a charge left on the summing node every period. The floating capacitor's top plate
  rejoins the summing node on every phi2 and takes its sampled charge back, so that charge stays only through
  phi1 and reaches the output through the hold path alone. Fix: the bench now carries it that way, and a
  time-stepped charge model in ``tests/test_noise.py`` checks the path. The term fell from 15.1 to 2.7 uVrms
  at tt (``noise`` at tt, schematic, commit 8586ef3).

- **Start-up voided at ff_cold.** With the CMFB replica and the wider OTA the start-up deck's zero-supply
  operating point at ff_cold hit the overflow of the xhigh_po body term described below. ngspice printed an
  error in the vcmi divider's resistor and recovered by gmin stepping, but the error voided the run
  (``startup`` at ff_cold, commit cbe2c1d, and at the crossing ff_high_passives). Fix: the start-up deck
  gives every node a 1 TOhm shunt, as the harness of the other whole-filter benches does. A 0.3 us copy of
  the deck at ff_cold then ran without the error.
- **Start-up bench on a false operating point at tt.** After the clock generator's drivers went to 0.5 um
  fingers, the zero-supply operating point of the start-up deck at tt put the vcmi divider's node cm1 at
  -1.4e9 V and vcmi at 26 V, the false solution that the xhigh_po body term makes consistent (see the offset
  sample below). The OTA input pairs stayed off, the output common modes stayed near 0.08 V and the row read
  21.7 us and a tone gain of -121 dB (CI run of f38f26e); the other three corners started as before. Fix: the
  start-up deck holds the divider nodes at their zero-supply level, 0 V, during the operating point. The
  bench then read 8.075 us and -0.043 dB at tt and 8.077 us and -0.061 dB at ss_hot (``startup`` at tt and
  ss_hot, f38f26e with the change; schematic transistors, extracted array).
- **Unit sinks doubled the simulation time.** With each OTA's folding sinks drawn as 52 unit instances, a 3 us
  slice of the response deck at ff_cold took 180 s of analysis, against 98 s with one multi-finger device a
  part and 116 s for the design before the CMFB repair (the same slice with Newton statistics, extracted
  array, on 06beebd with and without the unit sinks and on d74391f). The iteration count was the same, about 13 a time point against 5.5 at tt, so the extra devices
  cost time at every iteration. Fix: one multi-finger device a part again. The output common modes then
  settle within 5 mV of vcm at every corner (``startup`` in the CI run of 51fba44), inside the 10 mV that
  the CMFB repair allows, and the offset sigma reads 2.10 mV against 3.71 mV with the unit sinks
  (``offset`` at tt, commit cbe2c1d).

- **Response run at ff_cold past the CI budget.** With the CMFB repair and the extracted array the response
  bench at ff_cold ran past its 40 minutes and hd3 past its 30, while tt took 17 minutes (``response`` and
  ``hd3``, commit cbe2c1d, with other runs sharing the machine). ngspice needed about 13 Newton iterations a
  time point there against 5.5 at tt. Device bypass halved the time at ff_cold but moved the gain at 100 kHz
  by 0.03 dB and the ripple by 0.026 dB at tt, so it was dropped. Fix: the folding sinks went back to
  multi-finger devices (see the unit sinks above), the transient decks use the KLU solver, which gave the
  same response figures at tt, and the multitone record starts at 8 us instead of 12 us. Read from the same
  waveforms, the later start moves the gain and ripple by at most 0.0005 dB and the attenuation by at most
  0.004 dB at tt and ff_cold. The response run at ff_cold with KLU took 22 minutes (1328 s of CPU) before
  the shorter settle (commit 625706e with the option added, other runs sharing the machine).

- **Attempt records given as text.** The settling rows carried their three attempts as sentences in the
  configuration's ``out_of_reach`` key, which names record files, so the CI run of 51fba44 reported those
  rows as errors (still listed as open). Fix: the key was removed. The attempts stand in this document, and
  the rows stay in the pending list with their figures.

- **Integrators at the rails at t = 0.** The first transient runs started from ngspice's operating point,
  in which every CMFB node and summing node sees only capacitors. The CMFB nodes came out at 0.04 V, the
  outputs at the supply and the summing nodes below ground, and the filter was still recovering after 4 us.
  Fix: the benches hold the integrator clear for the first 2 us, as the sequencer does after wake-up, and the
  CMFB refresh capacitors were raised from 50 fF to 150 fF (later 500 fF, see the common-mode entry above) so that the CMFB level settles against the 3 pF
  of sink gates in about 13 periods instead of 38.
- **Stability bench at a dead operating point.** Tying the summing and CMFB nodes of a phase network to
  fixed settled voltages left every loop open at DC, and the DR-3 check stopped the run with the outputs at
  1.79 V. Fix: each tie follows its output's departure from the settled output, which closes the loops at DC
  only.
- **Simulation time.** With reltol = 1e-4 and Gear integration a 0.5 us slice of the whole filter took 31 s
  of analysis against 6 s with the defaults. The benches run with the defaults.
- **ADC reset inside the read window.** The first response run at tt gave a flat gain of -4.45 dB with the
  right shape (ripple 0.12 dB, attenuation 47 and 41 dB), while V3 itself, sampled at the end of phi1, came
  through within 0.1 dB of the ideal response. The bench's ADC reset gate followed smp's fall after about
  0.3 ns, so the sample taken 1 ns after the edge was already half discharged. Fix: the reset is delayed by
  three slow inverters and now starts 7.2 ns (tt) and 5.4 ns (ff_cold) after the edge.
- **Power measure voided the response run.** A ``.meas`` with ``par()`` needs a node that the control
  block's ``save`` list dropped, and the failed measure voided the run. Fix: the supply power is measured in
  the control block from a vector.
- **Noise of OTA 2 read as zero.** The first noise bench took every OTA from its held network only. OTA 2's
  output is read only by direct branches, which take it at the end of phi2, so its held noise reached no
  branch and its term was zero. Fix: each OTA's noise is taken in both phase networks. The phi2 sample
  reaches the direct and unswitched branches, and, frozen on the integrating capacitor, the delayed branches
  and the ADC. The held network adds its own noise to the latter. This counts the phi2 sample twice where the
  held network also carries it, so the estimate errs high.
- **Operating point voided at ss_cold.** The whole-filter operating point at ss_cold passed through a
  Newton step in which the body term of the kit's xhigh_po resistor overflowed. ngspice printed an error and
  recovered by gmin stepping, but an error voids the run. Fix: ``benches/harness.inc`` gives every node a
  1 TOhm shunt and the bias nodes a first guess, and holds the CMFB nodes and the outputs at their settled
  levels until the transient starts. For a while the command benches let a recovered overflow of that one
  kind through. No run has printed it since the harness change, so that exception was removed again.
- **Ties lost to leakage at ss_hot.** About 9 pA leaves each summing node at 85 C, which a plain 1 TOhm tie
  turns into 9 V, and .op latched both outputs at the supply. Fix: each tie is bootstrapped (its far end
  follows the node) and carries a servo term through a 1e-13 Hz low-pass, so it holds the node within 9 mV at
  DC and carries no current at any swept frequency. The tie is 100 GOhm with a servo gain of 100.
- **Phase networks at ff_cold.** Solved in one deck, the six phase networks' operating point fell back to
  ngspice's transient method and put the output common modes 60 to 200 mV off, although each network
  converged alone. The summing nodes' tie also followed the output common mode, which let .op latch both
  outputs at the supply. Fix: one deck a network, each with a first guess at its settled levels, and the
  summing-node ties follow only the differential output. Servo gains of 1e4 and 1e3 through 1 TOhm, and
  reltol = 1e-4, each kept some operating point from converging, so the servo gain is 100 through 100 GOhm and
  the step bench runs at the default reltol with a 0.1 ns step ceiling. At tt the default reltol moves its
  residuals by at most 0.002 percentage points against reltol = 1e-4.
- **False operating point in one offset sample.** The first 25-sample offset run read a sigma of 8.0 mV,
  against 4 mV, with 24 samples between -5.3 and +3.8 mV and sample 8 at -39 mV. In that sample the
  operating point had put the vcmi divider's middle node near 7e8 V and vcmi at -0.79 V, so every summing
  node sat below ground and the switch junctions conducted about 0.5 uA into each integrator. The body term
  of the kit's xhigh_po resistor, 1.12 - 0.12 sqrt(1 + (k V)^2), turns negative above about 50 V across a
  0.35 um resistor, which makes that false solution consistent. Fix: the benches hold the divider nodes at
  their nominal levels during the operating point. A start from zero supply (the start-up bench) never
  reaches the false state (but see the start-up entry above).

- **A slow common-mode pole read as a broken loop.** With the OTA variants (commit 1d001a9) the stability
  bench printed a zero common-mode margin for OTA 3 on phi1 at ss_hot. Its loop gain read 51.5 dB at -49
  degrees at 10 kHz, the first point of the sweep, which the bench takes as a loop that is not negative
  feedback. Cause: with 60 uA output branches and the ADC's 2 pF on phi1 the common-mode output resistance
  puts the loop's dominant pole near 9 kHz, so 10 kHz is no longer the loop's DC. Fix: the sweep starts at
  100 Hz. The loop then reads 55.1 dB at 100 Hz and a margin of 90.4 degrees at ss_hot, and the sense pair
  fault (``stability`` at tt on a patched copy) still prints a zero margin for every CMFB.

Model and sequencer
-------------------

- **Wake-up count cut short.** With a 40-cycle wake-up and an 8-cycle wait the sequencer released int_clr
  after 8 cycles, because the counter's width came from the wait count alone and the wake-up's end was
  compared in 3 bits (scratch start-up deck at tt). Fix: the width comes from the larger of the two counts.

- **Offset gains of the model below the transistors.** With the branch table's capacitances alone the model
  gave OTA 1 an offset gain of 2.46, and the whole filter on transistors read 2.78 for a known 2 mV input
  offset (``offset_shift`` at tt, commit 996a074). Cause: each direct and delayed top plate carries 180 to
  230 fF of array parasitic plus its switches and wire, which join the summing node on phi2 and are grounded
  on phi1, so they take the node's error away every period like an empty branch. Fix: the block benches
  measure these grounded tops apart from the node, and the model counts them as switched capacitance. It now
  gives 2.76 against 2.78 on transistors (commit f59db0e). The passband does not move, because a virtual
  ground at its offset carries no signal through them.
- **A broken OTA crashed the mismatch run.** With the planted cascode slip, one sample of ``model_mc`` stopped
  in the noise decks' 20 mV common-mode check, and after that check was taken out of the gain run another
  stopped in a phase network whose operating point put vbn at 259 V (the xhigh_po body term again). Neither
  gave a figure, so the row read as not measured, which is no catch. Fix: ``model_mc`` runs the block benches
  without the noise decks, which the gain at 300 kHz does not use, and every phase network takes the bias
  nodes' levels from the OTA's DC bench as a first guess. All 30 faulty samples then gave a figure, -6.5 to
  -1.3 dB (sigma 1.26 dB), and the clean run still reads 0.0018 dB (``model_mc``, 30 samples at tt, commits
  a92b3c9 and 373db84).
- **Model fault too small to catch.** The plan's candidate for a model fault, a unit typed at 1 x 1 um,
  raises the capacitor-mismatch gain sigma at 300 kHz only from 0.0018 to about 0.008 dB (the branch table's
  sensitivities at 300 kHz with the kit's 0.47 %·um figure, computed from the branch table), far below the
  0.08 dB row. The NMOS cascode gates tied to vbn instead of vbnc take the OTA gain from about 1750 to 12 to
  60, where it varies with mismatch (OTA DC bench in ``model_mc`` at tt on a patched copy of a92b3c9,
  schematic transistors), and that slip is the planted fault.
- **Start-up bench slowed by d_cosim.** With the sequencer in the deck through d_cosim, the start-up bench
  took 557 s at tt against 207 s before (``startup`` at tt, commit eb0d2c8). A single adc_bridge on a
  constant node, with no sequencer, already gave about three times the time points, so the cost comes from
  the event-driven instances in the deck and not from the logic's activity. The cause inside ngspice was not
  found. Fix: the record ends at 21.7 us, with the tone read from 11.5 us, just after ready has risen at
  11.26 us. With the record to 23.2 us the bench took 434 s at tt and 426 s at ff_cold on a loaded machine
  and read 8.08 us and 8.20 us (commit e059e2b). Raising en halfway up the supply ramp, to end the record
  sooner still, cost more than it saved: 534 s of CPU at ff_cold for a 21.2 us record against 451 s for
  23.2 us (``startup`` at ff_cold, local change on 5f65b47).
  Cause, found later: with any XSPICE instance in a circuit ngspice lowers the truncation-error tolerance
  trtol from its default 7 to 1 for the whole circuit and prints "Reducing trtol to 1 for xspice 'A'
  devices". A 6 us slice of the start-up deck at tt had 21 346 time points with only a digital pull-up and
  inverter added, 21 331 with the sequencer and 7 060 with the sequencer's outputs as voltage sources
  (decks copied from the CI run of 3e97fe1). Fix: the deck sets ``xtrtol=7``, the default that every other
  transient bench runs at; the bridges and d_cosim integrate nothing. The bench then took 238 s at tt and
  184 s at ff_cold against 653 s and 677 s in that CI run, and read 8.075 us and 8.20 us against 8.076 us
  and 8.20 us, ready at 11.261 us, and a tone gain of -0.045 dB and -0.033 dB against -0.042 dB and
  -0.034 dB (``startup`` at tt on 1f2be46 with the change; at ff_cold on b44c655 with the change below;
  schematic transistors, extracted array).

CI wall time
------------

.ci/run aims at 30 minutes of wall time on 8 cores. The filter figures in this section come from schematic
transistors with the extracted array, and the clock timing from the clock generator's schematic alone.

- **Attempt 1.** The first full CI runs with the model, the sequencer and the four faults took 1864 s (clean
  clone of 023ec5a) and 1924 s (3e97fe1). Changes then: the multitone record starts at 8 us instead of 12 us,
  the whole-filter decks use KLU, the start-up record ends at 21.7 us, model_agree runs its block benches
  without the noise decks, and the two configurations run side by side. The spec check ended with the
  response bench at ff_cold (1530 s) and the start-up bench (about 650 s a corner, started about 800 s in),
  and the faults check added 302 s.
- **Attempt 2, slow Newton at ff_cold.** Cause: at ff, -40 C the kit's nfet_01v8 at 0.15 um length with
  fingers of 0.7 um or wider needs about twice the Newton iterations a time point at a switching edge. A 6 us
  slice of the response deck at ff_cold took 119 367 iterations over 11 687 time points (10.2 a point)
  against 4.4 at tt and 4.5 at ff, 27 C, and 164 s alone against 53 s at tt. The clock generator alone with
  0.5 pF loads took 6.5 iterations a point at ff_cold against 4.1 at tt; a three-inverter chain with a
  0.84 um nfet took 6.4 against 3.5 at ff, 27 C, and 3.4 with 0.5 um or with two 0.5 um fingers; the
  nfet_01v8_lvt at 2.5 um took 8.2 against 3.4 at tt and 3.1 at ss, -40 C. Tolerances (abstol, vntol, gmin,
  itl4) did not change the count; Gear integration and other trapezoidal damping (xmu) did not help. In the
  whole slice, narrow fingers in the clock generator's two driver stages alone cut it to 45 446 iterations
  over 8 295 points, while the same change in the switches or in the bench's ADC logic changed nothing
  (decks copied from the CI run of 3e97fe1). Fix: those NMOS now have 0.5 um fingers (same total width).
  The clock timing moved by at most 0.07 ns at the eight crossings (``signoff sim benches/crossings.toml
  clkgen`` on b44c655 with and without the change), and the response bench at ff_cold took 474 s against
  1530 s in the CI run of 3e97fe1, reading a gain of -0.0334 dB (-0.0405 dB before), a ripple of 0.103 dB
  (0.107 dB) and attenuations of 46.50 and 41.28 dB (46.50 and 41.29 dB). At tt it read -0.0455 dB
  (-0.0436 dB) and 0.101 dB (0.104 dB). Runs on b44c655 with the change, committed as 673ee0a.
- **Attempt 2, other costs.** The settling run that the stability, noise and settling benches start from kept
  every node, and its 30 measures then took as long as its transient: its deck at ff_cold ran 241 s, of
  which 129 s was the transient. It now keeps only the probed nodes and uses KLU; at tt the deck fell from
  48 to 35 s with the same 30 values, and the stability bench at ff_cold took 94 s against 147 s in the CI
  run of 3e97fe1, with the same margins. The start-up bench's trtol is described under the d_cosim entry
  above. The clock-window deck of the model repeats each switch of its load instead of one instance with
  m=, which ngspice may drop and whose copies share one mismatch draw; that tripled its time, so it now reads
  the windows one period in instead of two, which at tt gave the same windows to 0.0001 ns. The offset
  bench, the largest cost once the start-up bench was cut, reads 16 samples from 6 us instead of 32 and its
  run ends at 8.1 us instead of 10.1 us: read from the 25 samples of the CI run of 8baa325, each sample's mean
  moved by at most 0.01 mV and the sigma by under 0.001 mV, and the offset_shift bench, which reads the same
  record, gave a ratio of 1.0041 against 1.0049 (``offset_shift`` at tt on 8baa325 with the change).
- **Result.** .ci/run on a clean clone of f676f00 took 1503 s (spec check 1109 s, faults check 356 s), within
  the 30 minutes. The clean clone of 8baa325, before the shorter offset runs, took 1686 s; on the same decks
  its other benches took 16 % longer than in the run of f676f00, which is how much the machine varied
  between the two runs.
- **Attempt 3, the clear bench.** The clean-clone CI run of 4112c68 took about 2050 s, over the 30 minutes:
  the spec check 1757 s and the faults check 232 s. The new clear bench took 2626 s of the 8586 s that all
  bench runs took together, and 1067 s at ff_cold alone. signoff starts the benches of the locked rows
  first, so the clear runs started 660 s into the spec check and the one at ff_cold ended it. The deck
  started from a biased operating point with the outputs held by .ic. Over its first 6 us at ff_cold it
  needed 162 417 Newton iterations for 10 713 time points, against 44 008 for 7 541 with the supplies
  ramped from zero as in the start-up bench (copies of the CI run's deck). The next CI run, on 46fb1cb with
  the record cut to 33.4 us, was stopped once the clear run at ff_cold had used 24 minutes of CPU. The
  clear bench now starts from zero supply, and its record is 34.3 us.
