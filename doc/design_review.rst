Design review
=============

The plan was reviewed before any circuit was designed, and the findings below were fixed in it. A second
reading of the plan added R2-1 and R2-2. Work on the first circuits changed the plan in three places
(P-1 to P-3), and each change is entered here with the case that forced it. A review of the first landed
design added R3-1 to R3-5, and a review of the finished specification R4-1 to R4-6. D-1 is a
correction to the datasheet. No limit of the specification was eased by any fix.

The failing cases of DR-1 to DR-10 are the plan reviewers' hand calculations. Our own figures come from
ngspice on the schematic netlists, except those called the branch table's, which model/coefficients.py
computes from the ideal z-domain charge equations (the model side). A figure with a commit comes from the
CI run of that commit. The others come from ``signoff sim BENCH --corner CORNER`` runs on 2026-12-23 at the
commit before the fix, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 8 30 9 28 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR-1
     - A standard-Vt transmission gate at vcm = 0.85 V reads 4.8 kOhm at ss, -40 C, 1.7 V against the
       1.5 kOhm the input branch needs.
     - moderate
     - Signal and vcm switches are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt. The standard
       PMOS was also tried and read 5.8 kOhm at the cold slow corner even at 40 um (``switch_ron`` at ss_cold,
       schematic). Summing-node switches
       sit at vcmi and are NMOS alone.
     - Bench ``switch_ron`` at every corner, rows ``switch_ron_tg`` and ``switch_ron_nsw``.
   * - DR-2
     - OTA offsets reach the output with DC gains of about 2.5, 1.2 and 1.3, so 1.5 mV per OTA gives more
       than 4 mV at the output.
     - serious
     - Offset targets of 0.8 mV (OTA 1) and 1.2 mV (OTAs 2 and 3). The gains computed from the branch table
       are 2.52, 1.25 and 1.28. The first-cut OTA alone reads 1.06 mV (20 mismatch seeds at tt, schematic),
       which meets the OTA 2 and 3 targets
       and misses the OTA 1 target, so the output budget rests on the offset bench.
     - Offset bench at tt, 25 mismatch samples (row ``offset``, sigma 2.10 mV in the CI run of commit
       51fba44). ``model_agree`` prints the charge model's offset gains at every corner: 2.76, 1.35 and 1.39
       at tt, above the branch table's because the parasitics of the grounded top plates carry the summing
       node's offset away each period too. Bench ``offset_shift`` runs the whole filter on transistors with
       +2 and -2 mV in series with OTA 1's inp gate, as a threshold shift of that device, and reads 2.776
       against the model's 2.762 (row ``offset_gain_ota1``, ratio 1.005 against 0.9 to 1.1). Figures from
       ``signoff sim`` of both benches at tt on commit f59db0e.
   * - DR-3
     - Virtual grounds and CMFB nodes see only gates and capacitors, so .op floats them and the AC benches
       measure a dead bias point.
     - serious
     - The stability, noise and step benches run a clocked transient of the whole filter first and tie every
       summing node and CMFB node of the phase networks to its settled value. The plan's 1 TOhm tie turns the
       9 pA of junction leakage at ss_hot into volts, so each tie is 100 GOhm, bootstrapped so that it
       carries no current at any swept frequency, with a DC servo that holds its node within 9 mV. The tie
       and servo resistors are noiseless (R3-2).
     - ``stability`` and ``noise`` fail when an output common mode moves more than 20 mV from the transient
       or when the log shows a transient operating point.
   * - DR-4
     - A delayed I2 branch puts an extra z^-1 in the L2 loop and a 6.5 dB peak near 480 kHz.
     - serious
     - The I2 branches are direct, reset on phi1 and dumped on phi2. One branch table drives the array
       netlist, the integrators and the model.
     - ``tests/test_coefficients.py`` computes the response from the committed table (ripple and peak), then
       the response bench at tt.
   * - DR-5
     - In the hold phase beta rises and the load falls, so a margin taken in the integrating phase alone is
       too optimistic.
     - moderate
     - Each OTA is simulated in both phase networks, built from the branch table, OTA 3 with the ADC on
       phi1. The worse margin is the row.
     - ``stability`` at every corner, rows ``pm_*`` and ``pm_cm_*``.
   * - DR-6
     - kT/C at C = 20 units comes to 71 to 80 uVrms, mostly from integrator 2.
     - moderate
     - Integrator 2 is built at three times the base capacitance (see P-2).
     - ``noise`` prints every branch's kT/C and each OTA's term at tt and ss_hot.
   * - DR-7
     - C2' must be C2 + C_L2, and plain rounding moves the gain at 100 kHz by -0.3 to -0.6 dB.
     - moderate
     - ``model/coefficients.py`` searches seeded swing and impedance factors and accepts only a rounded set
       with gain within 0.1 dB, ripple <= 0.13 dB, attenuation >= 41 dB from 1.4 MHz to fs/2, no peak above
       0 dB and no branch under 4 units.
     - ``tests/test_coefficients.py``, then the response bench.
   * - DR-8
     - 54 ns less 10 ns of slewing settles only to 0.19 % at tau = 7 ns.
     - minor
     - tau <= 5.8 ns is the OTA target. The first-cut OTA missed it: the step bench read tau of 9.3 and
       9.5 ns for OTAs 1 and 2 at ss_hot with the first CMFB (commit 4207fd4), and with 1 pF CMFB sense
       capacitors it left about 3 % of a full-scale step at 54 ns there (CI run of 2e50018). After three
       recorded attempts (R3-3, a faster OTA and a redrawn array) OTAs 1 and 2 still leave 0.16 to 0.23 % at
       tt and 0.78 to 0.92 % at ss_hot on the extracted array (CI run of 51fba44), and the supply has no room
       for more current. The rows stand in the pending list with these figures. The response rows still hold, because a passband
       signal moves an integrator far less than a full-scale step, and the residual is mostly a linear error.
     - ``settling`` at every corner: a full-scale step in each OTA's integrating network, and the ADC kick on
       OTA 3 in hold, read at 54 ns (rows ``settle_ota1`` to ``settle_ota3``, project rows at 0.05 %).
   * - DR-9
     - The sign-off budget exceeds an hour on two cores.
     - moderate
     - Short benches carry the faults: the circuit fault reruns the stability bench and the layout fault the
       array's LVS. The transient decks use the KLU solver and the response record starts at 8 us. The
       start-up deck keeps ngspice's default truncation tolerance, which its XSPICE instances had lowered, the
       clock generator's drivers use NMOS fingers that the kit's models solve at ff, -40 C without extra
       Newton iterations, and the settling run keeps only its probed nodes (design failures, CI wall time).
       Each bench's wall time at every corner is recorded in the README.
     - CI prints its wall time: 1503 s on 8 cores on a clean clone of f676f00, with the spec check at 1109 s
       and the faults check at 356 s (1924 s for 3e97fe1 before these changes, 1686 s for 8baa325 with
       longer offset runs). A run on two cores was not made for these commits.
   * - DR-10
     - The output is valid only at smp's falling edge, because the ADC's 2 pF kicks V3 by about 0.2 V.
     - minor
     - The benches read outp and outn 0.5 ns before smp falls, while the ADC's 2 pF is still connected, so
       neither the kick nor the ADC's own take switch enters the figure (R3-5). The bench's ADC capacitor is
       reset only from 5.4 ns (ff_cold) to 7.2 ns (tt) after the edge (a deck of the ADC load alone,
       schematic). A reset that followed the edge by 0.3 ns read the passband 4.5 dB low (``response`` at tt
       on commit b351039).
     - ``model/tones.py`` finds the edges, tested in ``tests/test_tones.py``. The response, hd3 and offset
       benches read their samples that way. ``model_agree`` runs the charge model on the instants of its own
       transistor record and prints the rms difference of the two records, 1.14 % of the record at tt
       (``signoff sim`` on commit 373db84), while the gains at 100 and 300 kHz agree within 0.04 dB.
   * - R2-1
     - The stability bench loaded OTA 2 on phi2 only. Its I2 branches are reset on phi1, so in hold it sees
       beta near 1 and only the CMFB and wiring, which is its worst margin.
     - serious
     - ``benches/networks.py`` builds each phase network from the branch table. OTA 2 on phi1 has no I2
       load and its input branches are off its summing nodes.
     - ``stability``, rows ``pm_ota2`` and ``pm_cm_ota2`` from the worse phase, and the project rows
       ``pm_ota2_hold`` and ``pm_cm_ota2_hold`` on phi1 alone (77.0 to 78.7 and 80.6 to 81.1 degrees over the
       four corners in the CI run of 51fba44).
   * - R2-2
     - A CMFB that latches an output at a wrong level still passes a settle time measured to its own final
       value.
     - serious
     - The start-up figure is the last entry of every output common mode into 20 mV of its final value, and
       it counts as never settled unless that final value is within 20 mV of vcm. A 100 kHz tone after start-up
       must come through with its passband gain.
     - ``startup`` at every corner, rows ``startup`` and ``startup_tone``.
   * - P-1
     - The doubled input branch Cs(vin(n) + vin(n-1)) with a delayed half samples vin half a period early for a
       continuous-time input. The branch table's ripple becomes 0.14 dB and its attenuation falls to 38.5 dB
       near 2.5 MHz.
     - serious
     - The input takes 2Cs as a direct branch and -Cs as a floating branch, which is dumped on phi2 and never
       reset. It carries Cs(vin(n) - vin(n-1)), so the sum is the exact bilinear Cs(vin(n) + vin(n-1)) with
       both samples at the end of phi2.
     - ``tests/test_coefficients.py`` checks the ideal response against the bilinear prototype, then the
       response bench.
   * - P-2
     - With integrator 2 at twice the base capacitance, the kT/C sum over every switched branch of the branch table is 82 uVrms,
       which leaves 82 uVrms for the three OTAs.
     - moderate
     - Integrator 2 at three times the base capacitance gives 75 uVrms for 40 more units.
     - ``noise`` at tt and ss_hot.
   * - P-3
     - A PMOS input pair at 0.45 V needs \|Vth\| well under 0.8 V, and the standard pfet_01v8 reads about 1 V.
     - moderate
     - The input pair, the PMOS cascodes and the PMOS halves of the switches are pfet_01v8_lvt. The current
       sources stay standard-Vt for their matching.
     - Stability and offset benches.
   * - R3-1
     - The noise bench weighted each OTA's output noise as a voltage read by the branches downstream, so
       its transfer was 0 at DC. The same summing-node error leaves a charge on the OTA's own integrating
       capacitor every period, as the offset does, with DC gains of 2.47, 1.20 and 1.27. The bench read
       85.7 uVrms at tt (CI run of 2e50018).
     - serious
     - Each OTA's noise is referred to its summing node and carried through the charge equations of the
       branch table phase by phase, the same equations that give the offset gains. The corrected bench read
       108.9 uVrms at tt and 118.5 uVrms at ss_hot on the first OTA (``noise``, schematic, commit 8586ef3),
       which the faster OTA of R3-3 brought to 96.5 and 105.9 uVrms on the extracted array (CI run of
       51fba44).
     - ``tests/test_noise.py`` checks that each OTA's noise transfer at DC equals the offset gain of the
       branch table, also in a time-stepped charge model, and ``noise`` runs at tt and ss_hot (row ``noise``).
   * - R3-2
     - The 100 GOhm bootstrapped ties removed the tie's signal current but not its thermal noise, about
       18 uV/sqrt(Hz) at 1 Hz on OTA 1's integrating capacitor, which the corrected transfer would integrate
       into about 1 mVrms on a linear grid.
     - moderate
     - The tie and servo resistors carry ``noisy=0``, and the band integral runs on a log grid from 1 Hz to
       400 kHz.
     - ``tests/test_noise.py`` checks that every tie and servo resistor of every phase network is noiseless
       and integrates a known flicker spectrum on the log grid.
   * - R3-3
     - The CMFB drove 3.4 pF of sink gate (half of each folding sink), which forced 1 pF sense and 0.5 pF
       refresh capacitors onto every OTA output. The step residual at 54 ns was 1.01, 1.02 and 0.23 % at
       tt and 3.12, 2.91 and 1.18 % at ss_hot (CI run of 2e50018).
     - moderate
     - The CMFB controls a quarter of each sink (39 um of 3 um fingers a side, 1.3 pF for both sides), with
       750 fF sense and 250 fF refresh capacitors. The OTA's input pair became 640/0.5 um on a 320 uA tail
       with 20 fF compensation. On the schematic array the residuals fell to 0.030, 0.047 and 0.0005 % at tt.
       On the extracted array they read 0.46, 0.51 and 0.030 % at tt and 1.49, 1.53 and 0.26 % at ss_hot,
       because the array's wiring loaded the summing nodes and outputs. With the array's tracks redrawn they
       read 0.159, 0.233 and 0.0086 % at tt and 0.78, 0.92 and 0.13 % at ss_hot (see the settling attempts in
       the design failures). The supply power rose from 2.51 to 3.05 mW at tt against 3.2 mW, and the offset
       sigma fell from 2.53 to 2.10 mV (CI runs of 2e50018 and 51fba44).
     - ``settling`` at every corner (rows ``settle_ota1`` to ``settle_ota3``, still in the pending list),
       ``stability``, ``startup`` and the output common-mode error that ``stability`` prints
       (``op_cm_error_*``, within 3.4 mV of the transient at every corner), and the start-up bench's final
       common modes, within 5 mV of vcm (CI run of 51fba44).
   * - R3-4
     - Every CMFB refresh capacitor returned to vbn, the bias line of all three OTAs, so each phi1 put about
       15 fC on it, a 1.3 mV step that coupled the three common-mode loops.
     - minor
     - Each CMFB has its own refresh reference, a 20 uA replica of 1/13 of a folding node whose diode copies
       the CMFB's part of the sink, on a 500 fF store. vbn carries no switched charge.
     - ``stability``, ``startup`` and ``response``, which run the three CMFBs together.
   * - R3-5
     - At 300 kHz the response bench read about 0.1 dB above the branch table at tt and ff_cold and close to
       it at the slow corners.
     - note
     - Short runs split the difference (two-tone copies of the response deck, schematic, commit c576b5c).
       The bench's ADC held its sample 0.107 dB (tt), 0.095 dB (ss_hot) and 0.124 dB (ff_cold) above
       outp/outn, flat over frequency, which is the charge of its take switch. The benches now read
       outp/outn 0.5 ns before smp falls. V3 itself sat -0.023 and -0.015 dB from the branch table at 100
       and 300 kHz at tt, -0.018 and -0.014 dB at ff_cold and -0.086 and -0.073 dB at ss_hot. Finite OTA gain
       (about 2000, from the stability bench) accounts for -0.016 to -0.018 dB, and the slower settling at
       ss_hot for the other -0.06 dB. The wire-load estimates, a zero source impedance and the ADC kick's
       recovery each moved the gain by 0.004 dB or less.
     - ``response`` reads outp/outn, tested in ``tests/test_tones.py``. The charge model carries finite
       gain, settling, slewing, the hold residual after the kick and the extracted capacitances, each from
       its block bench at the corner. Row ``model_agreement`` holds its gain at 300 kHz within 0.1 dB of a
       two-tone transistor run at every corner. At tt the transistors read -0.032 dB and the model -0.071 dB
       (``signoff sim model_agree`` on commit 373db84), so the excess of the first design is gone. The model's
       own loss is its finite-gain term (about -0.02 dB) and the extracted capacitances (-0.008 dB). The
       transistors read 0.008 dB above the branch table, which the model does not explain, and it leaves out
       the array's couplings between plates of different branches.
   * - R4-1
     - Start-up at tt: while int_clr was high the clamped outputs sat 150 mV under vcm and the clamps drew
       about 1.2 mA from vcm. When int_clr fell at 3.26 us all three output common modes fell to 0 V, rose to
       1.09 V and settled at 8.1 us (CI run of 2beaada).
     - serious
     - The cause was vbp, which the bias cell's 10 uA leg brought down from vdd 5 to 7 us after bias_en. Until
       then the PMOS tails and loads were nearly off while the vbn part of every sink was on, each CMFB
       replica held vref near ground and the refresh dragged cmfb there too. The bias cell now has a boost on
       vbp and vbpc that a detector on vbp lets go before vbp reaches its level, and reference legs of 30 and
       20 uA at their former current densities. Each CMFB ties cmfb to its replica's vref while int_clr is
       high, so its sense and refresh capacitors hold their balanced charge, and the replica's diode takes
       three of its four sink fingers, so vref recovers within about 0.2 us. The sequencer holds int_clr for
       20 cycles after bias_en (design failures, "Common modes thrown to ground" and "Start-up within 4 us").
       In the CI run of 14e5e2d the common modes settle at 2.33, 2.58, 2.70 and 2.20 us at tt, ss_hot, ss_cold
       and ff_cold and ready rises at 4.76 us. Two clears of the running filter keep every output common mode
       within 14.3, 14.3, 19.0 and 20.5 mV of vcm, draw at most 0.25, 3.4, 4.3 and 3.7 uA from vcm and change
       the tone's gain by at most 0.002 dB.
     - ``startup`` (rows ``startup``, ``startup_fast`` and ``ready_time``) and ``clear`` (rows
       ``clear_cm_excursion``, ``clear_vcm_current`` and ``clear_gain``) at every corner. The datasheet's
       start-up plot shows the common modes of the CI run's start-up bench at tt.
   * - R4-2
     - Drawing the array nearly tripled the step residual at ss_hot (OTA 1: 0.28 % on the schematic array,
       0.78 % extracted). The extraction adds 0.25 to 0.33 pF on each integrating capacitor's summing-node
       plate and 0.39 to 0.58 pF on each output plate.
     - moderate
     - Each OTA is now sized for its own loop (R4-3). Summing-node tracks cut short at their last unit took
       28 % of the wiring off integrator 1's summing nodes but failed the ratio row (0.21 % against 0.05 %),
       because a full-height top couples equally to the p and n bottoms it crosses, and removing the vss strip
       between the halves' tops only moved its load onto the other half. Neither change was kept (design
       failures, "Summing-node tracks cut short, again"). The step residuals stay in the pending list with
       the figures of this design. In the CI run of 14e5e2d the residuals read 1.42, 1.06 and 1.11 % at tt and
       3.73, 2.80 and 3.40 % at ss_hot, with beta times GBW in the integrating phase of 18.5, 20.5 and 22.7 MHz
       at tt and 16.1, 18.0 and 20.0 MHz at ss_hot, against the plan's 27.5 MHz, and 227 to 389 fF of extracted
       wiring on the summing nodes and 353 to 668 fF on the outputs.
     - ``settling`` at every corner prints each loop's beta times GBW in both phases beside its residual, and
       each integrator's extracted wiring load on its summing nodes and outputs (rows ``settle_ota1`` to
       ``settle_ota3``, pending). ``caps_ratio`` holds the array's ratios.
   * - R4-3
     - Supply power read 3.05 mW against 3.2 mW at tt, with one OTA cell sized for the hardest loop.
     - moderate
     - One OTA variant per integrator (``warlet_ota1`` to ``warlet_ota3``), all at the former finger W/L and
       current per finger, so one CMFB replica serves every variant. Tails of 200, 220 and 160 uA and output
       branches of 80, 90 and 60 uA, each split chosen by the step residual at a fixed supply current (design
       failures, "Supply power"). The vcmi divider runs at 10 uA. The filter draws 2.155 mW at tt and every locked row holds at every corner
       in the CI run of 14e5e2d. The margins lost are recorded in the design failures: offset sigma 3.61 mV
       against 2.10 mV before, HD3 at tt -79.9 against -91.5 dBc, and the step residuals.
     - ``response`` at tt (project row ``power_budget``, 2.2 mW) and every locked row at every corner. The
       ``op`` bench prints each device's drain current, the pair's gm/Id, each device's Vds minus Vdsat and
       beta times GBW in both phases, with the project row ``sat_margin`` (thinnest margin >= 0) at every
       corner, and writes the datasheet's operating-point tables for tt and ss_cold.
   * - R4-4
     - HD3 read -68.3 dBc at ss_cold against -90.6 at ss_hot and -91.5 at tt, under the -70 dBc stretch goal.
     - moderate
     - Copies of the hd3 deck at ss_cold, one candidate changed at a time, found the cause in the signal
       gates' Ron over the swing (234 Ohm to 1.22 kOhm at ss, -40 C, 1.7 V) together with the incomplete
       charge transfer at the end of a phase. Wider gates met the stretch goal (-70.6 dBc with a 12/42 um
       gate and the OTA variants), but the wider PMOS moved the transistors' gain 0.05 dB above the model
       and failed the locked ``model_agreement`` row at ff_cold (0.102 dB). The first gate is kept, and the
       stretch goal at ss_cold stays in the pending list after three recorded attempts (design failures,
       "HD3 at ss_cold"). The CI run of 14e5e2d reads -79.9, -77.0, -65.4 and -78.8 dBc at tt, ss_hot, ss_cold
       and ff_cold, and the model's agreement at most 0.053 dB.
     - ``hd3`` at every corner (rows ``hd3`` and ``hd3_stretch``), ``model_agree`` at every corner.
   * - R4-5
     - The level shift RN and the vcmi divider were res_xhigh_po, whose ngspice model has no temperature
       coefficient, and whose body term gave a false operating point that the start-up bench held off with
       .ic lines.
     - moderate
     - Both are res_high_po_0p35, which reads 30.63, 31.51 and 32.54 kOhm at -40, 27 and 85 C alone at tt.
       The start-up and whole-filter benches carry no .ic for the divider and no node shunts. In the CI run of
       14e5e2d the level shift reads 33.73 kOhm at ss_cold and 35.84 kOhm at ss_hot (31.51 at tt, 27.03 at
       ff_cold), and the folding sinks keep at least 108 mV of Vds minus Vdsat at every corner.
     - ``op`` at every corner prints the level shift, the element's resistance and each sink's Vds minus
       Vdsat, so -40 C (ss_cold, ff_cold) and 85 C (ss_hot) are covered. ``startup`` starts from zero supply
       at every corner without the .ic.
   * - R4-6
     - The start-up row read 8.07 us while ready rose at 11.26 us.
     - minor
     - The sequencer's wait after a clear is 8 cycles, and its wake-up 20 cycles, after the start-up of
       R4-1. The start-up bench prints ready_us beside settle_us, both counted from the start of the supply
       ramp. In the CI run of 14e5e2d ready rises at 4.76 us at every corner, after the common modes have
       settled (2.20 to 2.70 us).
     - ``startup`` (row ``ready_time``, 6 us), ``seq_bench`` and ``seq_flow``.
   * - D-1
     - The datasheet called the output valid at smp's falling edge, where the filter's phi1 switches open.
     - note
     - Valid up to that edge, and smp gates the ADC's switch directly.
     - None, a change to the datasheet alone.
