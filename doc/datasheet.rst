Warlet datasheet
================

Warlet is a fully differential third-order elliptic lowpass for the receive path of a narrowband IoT radio on
SKY130. It sits between the mixer and the SAR ADC, passes 20 to 400 kHz at unity gain, is clocked at 8 MHz
and drives the ADC's 2 pF sampling capacitors. The filter is an exact bilinear switched-capacitor ladder, so
its response rests on capacitor ratios, and every capacitor of the three integrators lies in one drawn
common-centroid array.

Design
------

Block diagram
~~~~~~~~~~~~~

::

               ibias  vcm                   clk  en  clear  rst_n
                 |     |                     |    |    |      |
           +-----v-----v--+            +-----v----v----v------v---+
           | warlet_bias  |            | warlet_seq (logic)       |--> ready
           +-----+--------+            +----+----------------+----+
                 | vbn vbnc vbp vbpc vcmi   | bias_en        | int_clr
   inp --1k--+   v                          v                v
   inn --1k--+--> [ integrator 1 ] --> [ integrator 2 ] --> [ integrator 3 ] --> outp/outn --> ADC 2 pF
                   V1, OTA 1            I2, OTA 2            V3, OTA 3                        (on smp)
                   ^     ^   C2' coupling, unswitched   ^     ^
                   +-----+------------------------------+-----+
   warlet_clkgen: clk -> phi1 phi2, early phi1e phi2e, complements, smp = phi1
   warlet_caps:   every capacitor of the three integrators, 866 units of 5 x 5 um

Each integrator holds one PMOS-input folded-cascode OTA with a switched-capacitor common-mode loop, NMOS
switches at its summing nodes (which sit at vcmi, about 0.45 V) and transmission gates at vcm and on the
signals. The clock generator makes two non-overlapping phases, each with an early copy that opens the
summing-node switches first, so charge injection does not depend on the signal. The integrators integrate
on phi2 and hold on phi1. The output is valid up to the falling edge of smp (phi1) and not after it,
because the filter's own phi1 switches open on that edge. The ADC's sampling switch must therefore be gated by
smp itself, with no buffer of its own, so that it opens on that edge.

Ladder
~~~~~~

The prototype is a doubly terminated third-order elliptic LC lowpass (shunt C1, series L2 with C2 across it,
shunt C3) with 0.1 dB of ripple and a transmission zero that gives about 42 dB of attenuation from 1.4 MHz
up, after bilinear pre-warping of the band edges. Its state variables V1, I2 and V3 are realised as in
"Exact design of SC-ladder filter" of the handout Integrated Analog Systems, lecture 4: SC ladder filters.
The terminations are charge branches of Cs/2·(v(n)+v(n-1)), made of a direct input branch of 2Cs and a
floating one of Cs, the middle integrator carries the negative capacitance C_L2 = T²/4L2, and C2' = C2 + C_L2
couples V1 and V3 into each other's integrator through unswitched capacitors. The input branch is doubled,
so the passband gain is 0 dB. The I2 branches into integrators 1 and 3 are reset on phi1 and carry V2 on
phi2, because a delayed I2 branch would add a z^-1 to the L2 loop and a 6.5 dB peak near 480 kHz.

Every capacitor is a whole number of units. ``model/coefficients.py`` writes the branch table that the array
generator, the integrator netlists and the charge model all read.

.. list-table::
   :header-rows: 1

   * - Branch
     - Integrator
     - Source
     - Kind
     - Sign
     - Units per half
   * - ci1
     - 1
     - V1
     - integrating
     - \+
     - 95
   * - cin_direct
     - 1
     - input
     - direct
     - \+
     - 34
   * - cin_float
     - 1
     - input
     - floating
     - \-
     - 17
   * - cterm1
     - 1
     - V1
     - delayed
     - \-
     - 24
   * - c2p_31
     - 1
     - V3
     - unswitched
     - \+
     - 4
   * - ci2_1
     - 1
     - V2
     - direct
     - \-
     - 26
   * - ci2
     - 2
     - V2
     - integrating
     - \+
     - 63
   * - cl2_1
     - 2
     - V1
     - delayed
     - \+
     - 17
   * - cl2_3
     - 2
     - V3
     - delayed
     - \-
     - 12
   * - ci3
     - 3
     - V3
     - integrating
     - \+
     - 81
   * - c2p_13
     - 3
     - V1
     - unswitched
     - \+
     - 7
   * - ci2_3
     - 3
     - V2
     - direct
     - \+
     - 32
   * - cterm3
     - 3
     - V3
     - delayed
     - \-
     - 21

What changed for SKY130
~~~~~~~~~~~~~~~~~~~~~~~

- **Fully differential signs.** A negative branch, the negative capacitance C_L2 among them, is a positive
  capacitor whose halves cross from the p side of its source to the n side of its summing node. Every
  integrator therefore uses the same switch phasing, and no inverting stage is needed.
- **Unit capacitor.** The unit is a 5 x 5 um cap_mim_m3_1 (about 53.6 fF in the extracted array, from the array deck of ``model_agree`` at tt in the CI run of 3e97fe1). With C = T/R set to
  20 units the kT/C of all switched branches comes to 73 uVrms in band (noise bench at tt, CI run of
  3e97fe1). The kit's mismatch model gives 0.091 % per unit, and the gain at 300 kHz moves by 0.002 dB
  (sigma) under it (``make yield`` on 5f65b47). Integrator 2 runs at three
  times the base capacitance, because its small input branches otherwise carried most of the kT/C.
- **Rounded coefficients.** Plain rounding moved the gain at 100 kHz by -0.3 to -0.6 dB. The generator
  searches seeded swing and impedance factors and keeps the rounded set of least error whose gain at 100 kHz
  is within 0.1 dB, whose ripple is 0.13 dB or less, whose attenuation is 41 dB or more from 1.4 MHz up and
  whose smallest branch has 4 units. The set in use reads, as ``model/coefficients.py`` computes it, -0.049 dB at 100 kHz, 0.105 dB of ripple and
  41.3 dB of attenuation in the branch table's z-domain response, against 0.100 dB and 42.0 dB before
  rounding.
- **Swing.** V1 and V2 are scaled to the peak swing of V3, so every OTA output stays within 0.35 V per side
  of vcm for a 1 Vpp input.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - ibias
     - input
     - 10 uA sunk into the pin, the only bias reference
   * - vcm
     - input
     - vdd/2 from the receiver's reference, output common mode
   * - clk
     - input
     - 8 MHz, 50 % duty cycle
   * - rst_n
     - input
     - asynchronous reset of the sequencer, low active
   * - en
     - input
     - enable, synchronized on clk
   * - clear
     - input
     - clear request after an overload, synchronized, acts on its rising edge
   * - inp, inn
     - input
     - 1 Vpp differential full scale at vcm, from a 1 kOhm per side mixer output
   * - outp, outn
     - output
     - valid up to the falling edge of smp, where the ADC's switch must open
   * - smp
     - output
     - ADC sampling phase (phi1), gates the ADC's switch directly
   * - ready
     - output
     - high once the filter has settled after wake-up or a clear

Wake-up timing
~~~~~~~~~~~~~~

The sequencer (``rtl/warlet_seq.sv``) counts clk cycles of 125 ns. Its outputs come straight from flip-flops.
bias_en turns on the bias, the clock generator and every OTA current, and int_clr puts every integrating
capacitor back to its quiescent charge. Edges are counted from the first clk edge that samples the input,
and the two-flop synchronizer puts each change at the third edge.

.. list-table::
   :header-rows: 1

   * - Event
     - bias_en
     - int_clr
     - ready
   * - rst_n low
     - low at once
     - high at once
     - low at once
   * - en rises
     - rises at edge 3
     - stays high 20 cycles (2.5 us) after bias_en rises
     - rises 8 cycles (1 us) after int_clr falls
   * - clear rises while waiting or ready
     - stays high
     - high for 2 cycles from edge 3
     - low from edge 3, high again 8 cycles after int_clr falls
   * - clear rises during the 20-cycle wake-up
     - stays high
     - unchanged, the request is absorbed
     - unchanged
   * - clear held high
     - no effect after its rising edge
     - acts once
     - acts once
   * - en falls, at any point of a count
     - low at edge 3
     - high
     - low

While int_clr is high, the clear switches hold every summing node at vcmi and every OTA output at vcm, and
each CMFB holds its cmfb node at the level of its own replica. The sense and refresh capacitors then carry
the charge they hold in balance, so the common-mode loops are balanced when int_clr falls and a clear of a
running filter draws almost no current from vcm. The wake-up count covers the bias cell. vbp, the gate line
of every PMOS tail and load, carries tens of pF. A detector in the bias cell pulls vbp and vbpc down while vbp
is well above its level and lets go before it gets there, and the reference legs then finish at 30 and 20 uA.
Each CMFB replica pulls its vref to ground while vbp is still high and lifts it again within about 0.2 us. In
copies of the start-up deck at tt and ss_cold (schematic transistors with the extracted array), vbp, vbpc and
vref were within a few millivolts of their final levels by 3.0 us, about 0.8 us before int_clr falls.

In the start-up bench of the CI run of 14e5e2d (schematic transistors with the extracted array), en rose at
1.0 us, int_clr fell at 3.76 us and ready rose at 4.76 us at every corner. The output common modes were
within 20 mV of vcm for good from 2.33 us at tt and from 2.70 us at ss_cold, while int_clr still held them,
and the release did not move them.

.. figure:: startup_cm.png

   Output common modes of the three OTAs during the start-up bench at tt.

Electrical characteristics
--------------------------

Every row of the specification and every row the project adds is listed below with its limit, the worst
figure over the corners where it was taken and the figure at tt. Transistor figures come from the schematic
netlists of the OTAs, CMFBs, switches, clock generator and bias with the capacitor array drawn and
extracted, and 10 fF estimated for each wire from the array's edge. Model figures come from the charge model
with its parameters from block benches at the same corner, in the same run. The ADC load is 2 pF a side
behind one transmission gate a side of the filter's signal-gate size (6/0.15 um NMOS and 14/0.35 um PMOS,
lvt), gated by smp and its complement and reset to vcm in phi2. HD3, the response rows, the offset and the
model agreement are read on outp and outn 0.5 ns before smp falls, with that load connected, so the charge
that the ADC's gate leaves on its own capacitors when it opens is not in them. No bench runs an ADC switch
that opens after smp's falling edge or one wider than the filter's own. The table is generated from the run
that its first line names.

.. include:: datasheet_table.rst

The step residuals at 54 ns (rows settle_ota1 to settle_ota3) are unmet at every corner, because the OTAs
run on the project's 2.2 mW budget (Design failures, section "Switches and amplifiers"). Their effect on the response is inside every response row, and the model carries it
through its measured time constants. The HD3 stretch goal is missed at ss_cold. The noise row is an estimate
from .noise runs of each OTA in its phase networks plus the computed kT/C of every switched branch, because
ngspice has no periodic noise analysis. The model's long record (``make spectra`` on d6cc1e3, in the model
records note) reads 93.8 uVrms at tt and 99.1 uVrms at ss_hot with kT/C and OTA noise drawn as seeded charge.

Area
----

The capacitor array is drawn and its area is signoff's figure for the drawn cell. Every other block is an
estimate from its schematic devices by ``benches/area_estimate.py``: each MOSFET finger, MIM capacitor and
poly resistor with its spacing, doubled for wells and routing. No floorplan of the whole filter exists.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - capacitor array (866 units and dummies)
     - 76 807 (461.36 x 166.48 um)
     - drawn, ``signoff run`` of signoff/warlet_caps.toml in the CI run of 14e5e2d
   * - three OTAs (one variant each)
     - 48 519
     - estimate
   * - three CMFBs
     - 10 957
     - estimate
   * - bias and vcmi divider
     - 10 836
     - estimate
   * - 30 transmission gates and 42 NMOS switches
     - 2 117
     - estimate
   * - clock generator
     - 179
     - estimate
   * - sequencer (61 cells, 18 flip-flops)
     - 886 of design area after placement, 80 x 80 um die
     - synthesized by ``make build`` and routed by ``seq_flow`` in the CI run of 14e5e2d
   * - total
     - about 150 000
     - drawn array plus estimates

The total is about 0.15 mm², above the plan's 0.1 mm². The OTAs take most of the estimate, because their
input pairs and sinks are sized for offset and flicker noise.

Power
-----

The supply power by block comes from ``benches/power_split.py`` (``make datasheet``), which runs the whole
filter at tt with the input at vcm and puts each block of the core on a supply of its own through an
ammeter, averaged over 16 periods from 4 us. Each integrator's figure holds its OTA, its CMFB and the
switches' bulk leakage.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (uW)
   * - integrator 1
     - 685
   * - integrator 2
     - 756
   * - integrator 3
     - 540
   * - bias and vcmi divider
     - 110
   * - clock generator
     - 35
   * - core
     - 2125
   * - bench ADC load and its drivers
     - 30
   * - total
     - 2156

The figures are from ``signoff sim benches/datasheet.toml power_split`` at tt on commit 14e5e2d (schematic
transistors with the extracted array). The total is within 1 uW of the response bench's 2.155 mW in the CI
run of the same commit. The bias cell's reference legs of 30 and 20 uA bring vbp and vbpc down fast at
wake-up. The integrators differ by their OTA variants (360, 400 and 280 uA), each with its CMFB's 20 uA replica. The
sequencer is not in the figure, because it runs
in Icarus during the start-up bench and has no transistor run with the core.

Operating point
---------------

Each integrator has an OTA of its own, sized for its loop. The three variants share the finger W/L of every
device and its current per finger (2.5 uA a tail or load finger, 5 uA a sink finger split 3:1 between its vbn
and cmfb parts), so they differ only in finger counts, and the CMFB's replica of a folding node gives the
balance level of every variant. The input pair keeps 64 fingers of 10/0.5 um in all three, for offset and
flicker noise.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail fingers (uA)
     - Output branch fingers (uA)
     - Sink fingers a side, vbn + cmfb
     - Supply current (uA)
   * - warlet_ota1
     - 80 (200)
     - 32 (80)
     - 27 + 9
     - 360
   * - warlet_ota2
     - 88 (220)
     - 36 (90)
     - 30 + 10
     - 400
   * - warlet_ota3
     - 64 (160)
     - 24 (60)
     - 21 + 7
     - 280

As long as an output branch carries no more than half the tail, the differential slew rate of a folded
cascode depends only on its supply current, while the tail alone sets gm and the output branch sets how far
the common mode moves during a slew. We therefore chose the split of each variant from the step residual of
the settling bench (Design failures, section "Switches and amplifiers", "Supply power, attempt 2").

The op bench (``benches/op.py``) solves the operating point of each OTA in both of its phase networks, with
its outputs, summing nodes and CMFB node at the levels that a clocked run of the whole filter left. It finds
each device by its drain, gate and source nets, not by its instance name, which a drawn cell's extraction
renumbers (the internal nets must keep their labels). It prints its drain current and Vds - Vdsat, the input pair's gm/Id and the unity crossing of the differential
loop gain, which is beta times GBW for these one-pole loops. It also prints the bias cell's cascode level
shift, V(vbnc) - V(vbn), with the current through it and their ratio. The tables below are written by
``benches/op_table.py`` (``make op-table``, or ``make datasheet`` from a whole run). Drain currents are on
phi2, and each margin is the smaller of the two phases.

.. include:: op_table.rst

The level shift is res_high_po, whose temperature coefficient ngspice keeps. It reads 358.4 mV over
35.84 kOhm at ss_hot and 337.3 mV over 33.73 kOhm at ss_cold (``op`` in the CI run of 14e5e2d). The folding
sinks keep 108 to 160 mV of Vds - Vdsat over the four corners, and the thinnest margin of any OTA device is
84.8 mV, at ss_cold (row ``sat_margin``).

Plots
-----

The plots are made by ``make datasheet`` from the run folder of a whole ``signoff run`` of
signoff/warlet.toml (``benches/datasheet_figures.py``), except the spectrum, which ``make spectra`` makes,
the array, which ``layout/render.py`` makes, and the start-up traces, which ``make doc/startup_cm.png`` makes
from the run folder of ``make startup``.

.. figure:: response.png

   Magnitude response: the model at tt (line) and the response bench's tones on transistors at each corner.

.. figure:: passband.png

   Passband: the branch table, the model at each corner and the transistor tones.

.. figure:: model_spectrum.png

   Output spectrum of the model at tt, 1 Vpp at 100 kHz, 65 600 samples with kT/C and OTA noise.

.. figure:: noise.png

   In-band output noise estimate by source at tt and ss_hot.

.. figure:: warlet_caps.png

   The drawn capacitor array.
