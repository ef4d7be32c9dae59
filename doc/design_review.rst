Design review
=============

The architecture ("essa-wake architecture") was reviewed against the specification before any circuit was designed. After the first build it was reviewed again, revised, and the revision was tried on one more reviewer. Rows 1 to 17 follow the findings of "Design review of the architecture" in its numbering. Rows 18 and 19 are two cases found later at the window row and the extracted core. Each row keeps the failing case, its severity, what was done about it, and the test or run that covers it with its present result. Results name the run that made them. "CI" means the ``signoff run`` of ``signoff/wake.toml`` or ``signoff/core.toml`` that ``make test`` starts, on a clean clone. ``signoff sim`` lines are single runs made while designing, and they simulate the extracted core unless they say ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, present result
   * - 1
     - The RF transistor's 0.6 pF is 290 ohm at 915 MHz; a 100 uA current-reused last stage cannot give +4 dB into it, so the slow corners would fall near 41 dB.
     - serious
     - The third stage is its own cell, ``gain_stage_out``, at about 280 uA, with 280 mirror fingers and an 80 um upper device.
     - ``rfgain`` in CI at every corner, printing each stage's and section's gain: gain_min_db 53.72 / 53.72 / 58.72 / 47.54 (tt / ss_hot / ss_cold / ff_hot) with every block drawn, in the CI run of commit b3bd113 (53.53 / 53.83 / 58.58 / 47.45 with the stages as schematics in the CI run of commit 090e55f, 43.7 / 41.5 / 45.5 / 41.0 before the stages were re-sized for the RF model). ``power`` at tt in CI, first build: 10.42 uW.
   * - 2
     - With the series switch in the tail alone, the diode loads stay on VDD and the discharge switches draw current through them for the whole sleep, about 0.4 mA at ff_hot.
     - serious
     - PMOS switches on enb sit in series with the detector's diode loads and the preamp's loads, and the discharge switches pull to vpark (detector) or vss (preamp) with no path from VDD.
     - ``sleep`` at every corner in CI: 3.90 / 3.84 / 3.70 / 4.46 uA with every block drawn, in the CI run of commit b3bd113 (3.87 / 3.81 / 3.67 / 4.44 uA with the stages and the tree as schematics, commit 090e55f).
   * - 3
     - A trip search with the carrier would cost about 200 CPU minutes for the 40 offset samples.
     - serious
     - Each sample finds its trip point without the carrier and takes the step from one carrier transient, read at the detector outputs and scaled by the replica's gain from a DC sweep.
     - See row 16 for the times.
   * - 4
     - The coupling-cap kick at gate rise disturbs the RF gate and VBDET, the threshold's reference.
     - serious
     - Superseded by rows 9, 12 and 13.
     - ``startup`` in CI.
   * - 5
     - The 31.6 mV drive was defined at different nodes in different benches.
     - serious
     - Every gain figure and every 31.6 mV drive is the amplitude at the RF transistor's gate. The core benches set their source from an .ac and print the amplitude reached.
     - ``window`` and ``offset`` print gate_mv: 31.39 / 31.37 / 31.39 / 31.34 mV (window, the CI run of commit 090e55f).
   * - 6
     - A preamp gain of 20 does not fit a passive load.
     - moderate
     - Gain target of 5 with rppd loads and a 64 um² latch input pair. The gain reached is 3.1 to 3.9 (see "Detector and comparator core", Preamp gain), and the latch's cross-coupled pairs were grown so that its share of the offset stays where a gain of 5 would have put it.
     - ``offset`` prints preamp_gain: 2.99 to 3.27 over the 40 samples at ss_hot. The 40-sample offset row in CI, see row 14.
   * - 7
     - The strobe at 5.0 us halves the timing margin.
     - moderate
     - SMP rises on the falling edge in the last cycle (5.5 us), DOUT is captured on the rising edge that ends the window, and the SR latch holds DOUT while EN falls.
     - ``chain`` at every corner in CI: bits_correct 3 / 3 / 3 / 3. ``window`` prints its decisions at 5.5 us. ``make test-seq`` checks the sequencer's timing.
   * - 8
     - The sensitivity stretch was judged at the 3 mV threshold.
     - moderate
     - Sensitivity at zero offset with the threshold at half the step of the level under test.
     - Not built yet: the model stands in the pending list.
   * - 9
     - The start-up row misses by five times: the pairs' channels invert in sleep under VBDET and about 3 pC returns at gate rise.
     - serious
     - The detector's outputs park at vpark, about 30 mV above the pair's window source, so the pair rests at its window charge, and VBDET is the top of the reference stack, which only IREF sets (failure notes "VBDET moves by 0.2 V at gate rise" and "VBDET followed the gated stages' kicks on vbp and vbn").
     - ``core_startup`` (core and tree, ``--schematic --out build/signoff/coord_cs_final``): VBDET within 0.3 mV after 1.10 to 1.43 us, outputs within 1 mV after 1.05 to 1.49 us at the four corners. ``startup`` of the whole chain in CI (commit fab7d14): settle_us 1.21 / 1.52 / 1.56 / 1.51 (commit fab7d14), 1.21 / 1.57 / 1.29 / 1.66 after the re-size (the CI run of commit 090e55f), met after the fifth attempt of "Chain start-up missed 2 us" (rows 23 and 25).
   * - 10
     - The gain stages were self-biased inverters, not the specification's current-reused stages, and their headers fell into triode at ss_cold.
     - serious
     - Current-reused stages with two NMOS common-source sections on one branch, rppd loads, the lower device the mirror.
     - ``make headroom`` (ss_cold, schematic core): every mirror saturated, see "Headroom at ss_cold". ``rfgain`` in CI, see row 1. The plan's 43 dB aim is not reached at ss_hot and ff_hot.
   * - 11
     - Quasi-static models at 915 MHz.
     - moderate
     - Every device that carries the carrier has ``rfmode=1`` in the cells, and the extracted core keeps it on both units of each RF transistor. The ``chain`` level instantiates the RF stages with ``rf=0`` (quasi-static), because the RF model stopped three of thirteen chain-level transients at a turn-off ("RF model stopped the chain's transients at turn-off"). The AC benches keep it.
     - ``rfgain`` and ``stability`` in CI, with the RF model. The extracted netlist's RF transistors carry ``rfmode=1`` (``build/signoff/coord_window_tt/spec/window/tt/cells.spice``). The decode rows run with the stages' quasi-static twins, which give 3.93 to 4.41 dB less small-signal gain than the RF model (``make gain-models``, row 28).
   * - 12
     - Series drain switches that close onto discharged low-pass nodes bring the kick back through reverse conduction.
     - serious
     - The low-pass nodes rest at vpark, above the pair's common source, and cascodes hold the pair's drains about 0.1 V above vpark in the window, so no drain falls below the source at gate rise. No second enable is used.
     - ``core_startup`` at ss_cold (tree and core, 100 us of sleep, ``--schematic``): VBDET up 2.3 and down 1.2 mV, within 0.3 mV after 1.10 us; the tail switch peaks at 29 uA.
   * - 13
     - The RF coupling capacitor returns its charge into VBDET.
     - serious
     - The plan's holder for the driving plate was replaced: ``gain_stage_out`` drives the detector through 7.8 pF, and the detector's plate rests at vss through 12.6 kohm in sleep and in the window, so the detector's coupling cap sees no DC step. The stage's own output is held at ``vhold`` in sleep. This departs from "within 7 mV of its window level", because a replica line held the plate only within about 50 mV across corners and mismatch.
     - ``startup`` in CI: settle_us 1.21 / 1.52 / 1.56 / 1.51 (commit fab7d14), 1.21 / 1.57 / 1.29 / 1.66 after the re-size (the CI run of commit 090e55f). The output stage's own turn-on reached the RF gate as a derivative (about ±0.1 V for 0.5 us) and kept the row missed, until the plate got a clamp through the stage's turn-on (row 23).
   * - 14
     - The offset budget used a step that the circuit does not reach.
     - serious
     - The step grew from 4.4 to 4.8 mV at ss_hot with the lower VBDET (the pair's source at about 0.22 V instead of 0.40 V above the substrate) and the RF model. The areas of the pairs are unchanged, the preamp inputs keep 400 um², and the latch's offset was halved.
     - ``offset`` in CI, 40 samples at ss_hot on the extracted core: sigma of offset_per_step 0.135 against 0.1666, mean +0.122, before the start-up change; 0.156, mean +0.040, in the CI run of commit fab7d14 (offset sigma 0.75 mV against steps of 4.70 to 4.98 mV). The same samples with the low-pass put back at 3.0 pF gave 0.156 too (``--out build/signoff/diag_offset`` on a copy of that commit), so the rise comes with the tree's new devices, which also shift the fixed seeds' draws. With the leaner tree, which draws the samples afresh, 0.128, mean +0.098 (offset sigma 0.61 mV against steps of 4.68 to 4.92 mV) in the CI run of commit 090e55f.
   * - 15
     - A stacked stage cannot have a saturated mirror and two working sections unless the lower device is the mirror.
     - serious
     - The lower device is the mirror, on a degeneration resistor ratioed to the tree leg's, with the leg's finger of the same length and about the same drain voltage.
     - ``gain_stage`` alone at ss_cold, five mismatch samples (scratch decks in ``build/gain2/mc``): 95.7, 85.7, 94.8, 73.9 and 100.5 uA against 90.6 nominal, lower device 25 to 136 mV and upper device 73 to 172 mV above saturation, stage gain 8.4 to 10.4 dB.
   * - 16
     - The offset bench's CPU figure was ten times short.
     - moderate
     - The offset bench measures the in-use trip point by bisection, which is faster than the ramp, and starts its carrier run from the DC sweep's quiet level. The chain bench sets ``xtrtol=7`` ("Chain bench crawled at 30 ps steps").
     - On the extracted core at ss_hot, one offset sample took 185 s of CPU (``--out build/signoff/coord_offset_ext3``), and the CI run of commit e60c19c took 43 min 40 s (318 CPU minutes). The offset and window benches' carrier runs then moved to trapezoidal integration at 12 points a period, and the offset's carrier run to 1.52 us with the settled value extrapolated (``doc/core.md``): one sample takes about 105 s, one window run about 5 minutes instead of 10. The CI runs of commits ddd61f6 and 136fae9 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), with the model, the sequencer bench and the OpenROAD flow added, took 20 min 4 s (146 CPU minutes) and 21 min 26 s (135 CPU minutes) on 8 cores.
   * - 17
     - A mirror device with its gate held cannot rest at its window state.
     - moderate
     - Each line that feeds a gated mirror is filtered, VBDET no longer hangs on any of them, and the gain stages' mirrors sit on degeneration resistors.
     - ``gain_stage_out`` at ss_cold through a gate rise (scratch deck ``build/gain2/gr.sp``, schematic core): vbgain 0.787 V at 0.1 us and within 5 mV of its final 0.714 V from 0.2 us; the branch current reaches 2% of its final 252 uA after 2.3 us, because the upper gate recharges through 64 kohm.
   * - 18
     - The window, offset and model-agreement rows require the extracted core, but the configuration simulated the schematic core.
     - serious
     - ``core`` is drawn and listed with its layout in both configurations. ``signoff/core.toml`` (kind analog) holds the core's own window row, DRC and LVS.
     - CI: ``signoff/core.toml`` SIGNOFF PASS (DRC, LVS, extraction, window at every corner, the planted via fault caught).
   * - 19
     - The window row could pass on a strobe time that the sequencer never uses.
     - moderate
     - window_us is the earliest tested strobe from which every tested strobe up to 5.5 us decides correctly with and without the carrier; nothing is printed if either decision at 5.5 us is wrong.
     - ``window`` at every corner in CI: window_us 2.5 at every corner in both configurations until the window row left the chain configuration; 1.5 / 1.5 / 1.5 / 1.5 in the core configuration with the output stage's present source in the CI run of commit 090e55f, every 5.5 us decision correct.

Third round, after the changes
------------------------------

The changes that the build made to the plan (VBDET carried by the reference stack, the parked detector with its cascodes, the decoupled output coupling with held stage outputs, the preamp at a gain below 5 with a larger latch, the in-use offset bench, and the chain bench's truncation tolerance) were given, with the specification and the plan, to one fresh reviewer, who worked cases by hand and simulated nothing. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, present result
   * - 20
     - The CPU budget: 40 offset samples at 185 s are 123 CPU minutes, and with the other benches at four corners, the core's own window row and the faults, CI needs about 260 CPU minutes, over 30 minutes on 8 cores.
     - moderate
     - The two configurations now run side by side, so the core's window runs fill the cores that the chain configuration leaves idle. The reviewer's further cuts (each bisection try started from the sleep operating point, six tries) were not made: the sleep transient is a small part of a sample, and most of it is the carrier run.
     - The CI run's wall time: 43 min 40 s in the CI run of commit e60c19c, 20 min 4 s and 21 min 26 s in the CI runs of commits ddd61f6 and 136fae9 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), after the carrier runs' integration changed (row 16). After the start-up change the CI runs of commits 0006dcc and fab7d14 took 33 min 7 s and 26 min 30 s (186 CPU minutes), on a machine that ran the same chain deck about 1.3 times slower than in the morning (README, "Results"). Met against 30 minutes in the last run, with little margin.
   * - 21
     - The offset budget does not close on paper: with the plan's table and the latch's 0.96 mV through a preamp gain of 3.1 and a replica gain of 2.0, the total is 0.76 mV against one sixth of a 4.4 mV step, 0.73 mV.
     - moderate
     - None yet. The step is now 4.8 mV, which allows 0.79 mV, and the 40 samples are the judge. Growing the DC transistors, the loads and the preamp inputs 2.5 times in area is the next step if the row comes close.
     - ``offset`` in CI, 40 samples at ss_hot on the extracted core: sigma of offset_per_step 0.135 against 0.1666, mean +0.122, before the start-up change; 0.156, mean +0.040, in the CI run of commit fab7d14 (offset sigma 0.75 mV against steps of 4.70 to 4.98 mV). The same samples with the low-pass put back at 3.0 pF gave 0.156 too (``--out build/signoff/diag_offset`` on a copy of that commit), so the rise comes with the tree's new devices, which also shift the fixed seeds' draws. With the leaner tree, which draws the samples afresh, 0.128, mean +0.098 (offset sigma 0.61 mV against steps of 4.68 to 4.92 mV) in the CI run of commit 090e55f.
   * - 22
     - The detector's plate loads the 7.8 pF output coupling with about 0.67 pF, a loss of 0.7 dB, and the bond pad's capacitance at RFIN is in no bench, so the 43 dB aim that was to absorb both is missed at ss_hot and ff_hot.
     - moderate
     - None yet. A larger output coupling cap (about 15 pF) would halve the loss. The pad's capacitance still has to be estimated and added to rfgain.
     - ``rfgain`` in CI: gain_min_db 43.7 / 41.5 / 45.5 / 41.0 (tt / ss_hot / ss_cold / ff_hot) then; 53.53 / 53.83 / 58.58 / 47.45 after the stages' re-size in the CI run of commit 090e55f, whose larger margin absorbs the plate's loss.
   * - 23
     - The output stage rings at gate rise, and 78% of the ring reaches the RF gate through the 1.5 MHz high-pass of its output coupling, which is what keeps the start-up row missed; its internal loop is outside the stability bench.
     - serious
     - The upper gate's bias impedance was halved, which ended the stage's own ring, and the plate now has a 4u/0.13u clamp to vss whose gate follows DIS through 400 kohm and 3 pF, so it holds the plate through the stages' turn-on and lets go between about 0.8 and 1.5 us after gate rise (failure note "Chain start-up missed 2 us"). The internal loop is still outside the stability bench.
     - ``startup`` in CI: settle_us 1.21 / 1.52 / 1.56 / 1.51 (commit fab7d14), 1.21 / 1.57 / 1.29 / 1.66 after the re-size (the CI run of commit 090e55f) (tt / ss_hot / ss_cold / ff_hot), against 2.91 / 3.11 / 3.06 / 2.95 before.
   * - 24
     - A lower w/l of the preamp inputs was said to keep them saturated, but in weak inversion a lower Vgs reduces the margin.
     - minor
     - No change. The inputs went from w/l 25 to w/l 4, which raises Vgs and lowers the common source, so the margin grew: from −36 to −49 mV at ff_hot to +22 to +40 mV (operating points of the scratch decks in ``build/core2``).
     - ``make headroom`` lists the preamp inputs at ss_cold; ff_hot from the scratch decks only.

Fourth round, the start-up change
---------------------------------

The start-up row was met by four changes to the cells (failure note "Chain start-up missed 2 us"): the tree's always-on copies on a PMOS line apart from the input stage's header, 150 fF from EN to the header's filter node, the detector's low-pass halved, and a clamp on the last stage's plate released through an RC from DIS. The changes, with the specification and the plan, were given to one fresh reviewer, who worked cases by hand and simulated nothing. It found one fault, and worked the sleep current, the average power, the header line's headroom and recovery, the EN cap at the hot fast crossing at 1.08 V, the clamp's on-resistance, release kick, leakage and RF load, the halved low-pass and the detector outputs in a 1 us gap, and found them to hold. It also noted that the park leg's comment named 40 kohm where the resistor is 13 kohm; the comment was corrected (the measured park level is 50 mV above the pair's window source, as the comment says).

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, present result
   * - 25
     - The clamp's gate charged from DIS through the same 400 kohm that releases it, so a sleep of one cycle left it at about half the supply at the slow corners (0.53 V at ss_hot), and the clamp let go almost at once in the second and third windows of the 0,1,0 sequence.
     - moderate
     - A 0.5u/0.13u PMOS from vdd to the clamp's gate, on EN, charges it within about 20 ns of turn-off; the resistor to DIS still sets the slow release.
     - ``make startup-gaps`` (the startup bench after 1 and 2 us of sleep instead of 994, at the four corners, ``--out build/signoff/startup_gaps``): the detector outputs within 1 mV after 0.64 to 2.14 us (1.50 us at tt after 1 us of sleep, 1.01 us at ss_cold after 2 us), and the RF gate and VBDET within 0.3 mV after 1.66 to 3.11 us; the same two decks without the PMOS (scratch copies, not kept) gave 1.93 and 2.03 us for the outputs. The target's start-up figure stays over 2 us (2.88 to 5.27 us), because after a short sleep the gain stages' outputs need 2.4 to 5.3 us to come within 2% and VBDET 2.4 to 3.1 us to come within 0.3 mV: their lines still carry the last turn-off. The start-up row is defined after a full sleep, and the decode rows, whose windows follow 1 us gaps, decide every bit at every corner in CI.

Fifth round, the whole chain before it is drawn
-----------------------------------------------

Before the rest of the chain is drawn and the identification mode is added, the plan gained the sections "The whole chain drawn" and "Identification mode", and one fresh reviewer read the specification, the plan and the built design and worked cases by hand ("Design review of the architecture", third round). Rows 26 to 30 and 33 follow its findings in its numbering, and rows 31 and 32 are cases it found in the built design. Rows 26, 29 and 33 belong to the identification mode, which is not built yet, and stand in ``signoff/pending`` with it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, present result
   * - 26
     - The monitoring-mode core cannot follow 200 kbps at one sample a microsecond: after a falling edge the chain's large step needs about 1.5 us to fall through the trip point, and 1 us after a rising edge a -60 dBm step has reached only about 78%.
     - serious
     - None yet. In identification mode a line from the sequencer (IDM) will raise the detector's and the replica's tail and load currents and limit the detector's differential swing. It comes with the identification mode (``id_core`` in ``signoff/pending``).
     - Not built. The plan's short bench of the detector and preamp stepping the carrier at -60 and -30 dBm, and the ``idchain`` rows, come with it.
   * - 27
     - The drawn-chain gain budget counted only wiring, while the sign-off command simulates drawn RF transistors finger by finger with up to 20% more gate capacitance.
     - serious
     - ``rfgain`` takes ``prelayout=1``: 20% more gate capacitance on every RF device of the stages and each coupling MIM's bottom-plate parasitic on its gate side (7.14 aF/um² and 27.5 aF/um, 148 to 177 fF in all), beside the floorplan's route loads that the chain level already carries. The stages were re-sized until that chain kept the plan's margins; each section's gain plain and pre-layout is the budget per node in "RF gain chain", Figures.
     - ``make prelayout`` (``build/signoff/prelayout``, ``build/signoff/prelayout_crossings``): 49.66 / 49.63 / 54.37 / 43.93 dB at tt / ss_hot / ss_cold / ff_hot against 53.53 / 53.83 / 58.58 / 47.45 dB plain, and 41.22 dB worst at the crossings (ff_hot_low). Extracted, with every block drawn: 53.72 / 53.72 / 58.72 / 47.54 dB at the locked corners (``build/signoff/x_rf``) and 44.78 dB worst at the crossings (ff_hot_low, ``make crossings``), against the targets of 42 and 40.5 dB. Every section keeps more gain than its pre-layout budget ("Layout", Node capacitance and gain): the wiring costs about 1 dB in the input stage and 2.0 to 2.3 dB in the gain stages, and signoff's finger-by-finger RF devices give back about as much.
   * - 28
     - A drawn stage cannot be both on the RF model and quasi-static, and the quasi-static stages of the chain-level transients gave about 16 dB more gain than the RF model of the gain row.
     - serious
     - The mirror devices went from 0.15 um to 2 um fingers, copying a 1 um leg finger by width with degeneration, and the upper devices to 13 and 18 um fingers, so the two models now differ by 1.1 to 1.2 dB. The chain-level transients were tried on the RF model in three recorded attempts and stopped at turn-offs or crawled at ss_cold (failure note "RF model stopped the chain's transients at turn-off"), so they keep the quasi-static stages, and the README and the datasheet print the difference beside every decode figure. The drawn stages take the same choice through their quasi-static twins (rows 36 and 37).
     - On the schematics, ``make gain-models`` gave 1.24 / 1.06 / 1.18 / 1.23 dB more gain on the quasi-static model at tt / ss_hot / ss_cold / ff_hot. On the drawn stages the twins give 4.10 / 4.41 / 4.33 / 3.93 dB less (``build/signoff/x_rf``, row 36). At ss_hot, before the stages were drawn, the chain's preamp step at 5.5 us was 290.3 mV at a gate amplitude of 112.7 mV (``make turnon``), and the window bench driven to that amplitude gave 286.0 mV (``--at gate_mv=112.7 --out build/signoff/window_chain_level``). On the drawn chain at ss_hot the gate sees 72.9 mV and the preamp step is 144.3 mV, about 4.5 times the window row's (``make turnon``, "RF gain chain", "The gain the decode rows see").
   * - 29
     - A transmitter clock 2% off loses the start frame in about one start phase in eight.
     - moderate
     - The packet is specified for ±0.1%; ±2% stays the identification decoder's margin.
     - Not built: the sequencer bench's sweep of the first window over 20 phases comes with the identification sequence (``id_sequencer`` in ``signoff/pending``).
   * - 30
     - The CI budget does not close once ``idchain`` and drawn stages are added.
     - moderate
     - The window row left the chain configuration and is judged once by ``signoff/core.toml``. The offset bench's bisection takes seven tries over ±4 mV instead of eight over ±5 mV, and its carrier run stops at 1.1 us with the extrapolation windows at 0.5, 0.75 and 1.0 us, which moved the step by less than 0.1% on two samples.
     - Two offset samples at ss_hot side by side took 5 min 9 s and 3 min 55 s of CPU with the old and the new bench (``build/signoff/off_fast2`` and a scratch copy of the old deck). The CI run's time is in the README.
   * - 31
     - The window and offset benches drove the core from a 0.55 V level that sagged 0.45 V in sleep, the last stage's output before its output coupling and plate clamp were added.
     - moderate
     - The core benches (window, offset, step_level, offset_steady and the model's core deck) drive the plate as the output stage now does: the carrier behind the stage's 1.25 kohm load, through its 7.8 pF output coupling, onto a plate that rests at vss through 12.6 kohm.
     - ``window`` at tt and ss_hot: 1.5 us against 2.5 us with the old source (``build/signoff/win_newsrc`` against the CI run of commit fab7d14), so the old source was the harder one. ``offset`` on two samples at ss_hot: the same trip points to the bisection's resolution and steps within 0.1% (``build/signoff/off_newsrc`` against ``off1``). The four corners are in "Detector and comparator core", Results.
   * - 32
     - Start-up after short sleeps was not covered, and ``make startup-gaps`` exited 1.
     - moderate
     - ``make startup-gaps`` runs the start-up bench after 1, 2, 3, 5, 10 and 20 us of sleep at the four corners, and the datasheet gives the shortest sleep after which the start-up figure holds at every corner as the smallest SLEEP_LEN.
     - ``make startup-gaps`` (``build/signoff/startup_gaps``, ``startup_gaps_mid`` and ``startup_gaps_long``): settle_us 2.20 to 3.44 us after 1 to 10 us of sleep, 2.46 us at ss_hot after 20 us, at most 1.99 us (ss_hot) after 30 us and at most 1.75 us after 40 us; the datasheet's pin table gives SLEEP_LEN at least 40 for the start-up figure. On the drawn chain (``make startup-gaps`` on commit b62c640): at most 1.94 us (ff_hot) after 20 us and 1.60 us after 30 us, so the datasheet now gives SLEEP_LEN of at least 30.
   * - 33
     - The model leaves out the rectified RF noise near sensitivity.
     - moderate
     - None yet: the term comes with the model's identification-mode sensitivity.
     - Not built (``wake:spec:id_sensitivity`` in ``signoff/pending``).

Sixth round, the whole chain drawn
----------------------------------

Drawing the input stage, the gain stages and the tree changed the plan in four places: the input stage's loop is closed outside the cell on two pins, each RF stage has a quasi-static twin for the chain-level transients, the configurations list every drawn block, and the chain level carries wire loads from the floorplan. One fresh reviewer read the specification and the changed plan and tried to break the four changes with worked cases. Rows 34 to 46 follow its findings in its numbering; row 47 was found later.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 40

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, present result
   * - 34
     - The feedback resistor is not the input stage's only feedback path, so a double injection between the loop pins sees one loop of several: the inverter's overlap capacitance and the coupling across the cell stay closed.
     - moderate
     - The bench already opens the loop with the source network in front and the whole extracted chain behind it. The resistor's loop is the one whose phase margin the row asks for, and the local loops stay closed as they are in use. The bench now also prints how far the closed stage's gain rises above its in-band value between 10 MHz and 10 GHz, and at what frequency. No kick transient of the closed stage was run.
     - ``stability`` at every corner: pm_min_deg 90.8 to 92.8 deg, input_peaking_db 2.6 to 3.7 dB at 158 to 178 MHz, which is the stage's gain falling from there toward 915 MHz, not a resonance (``build/signoff/x_rf``). The crossings give 90.3 to 93.1 deg and 2.7 to 3.3 dB (``make crossings``).
   * - 35
     - The loop join is drawn nowhere and checked nowhere; a level that forgets it leaves the input stage open.
     - minor
     - A unit test reads every netlist that instantiates the input stage or its twin (the chain level, rfgain, gain_models, power_blocks and the model's deck) and fails where gate and fb are not one net. The stability bench is the one place that opens it. A test input with the join left open must be caught. The datasheet's port table says that the two pins must be joined.
     - ``tests/test_netlists.py`` in ``make test``: passes, and the open-loop case in ``tests/cases`` is caught.
   * - 36
     - The quasi-static twins could make the decode rows pass with far more gain ahead of the detector than the gain row measures.
     - serious
     - Measured on the extracted stages: the twins give about 4 dB less gain than the stages on the RF model, in every section, where the schematics had given 1.1 to 1.3 dB more. The decode, start-up, sleep and power rows are therefore judged with less gain than the gain row measures, and the chain's drive was left at -60 dBm.
     - ``gain_models`` at every corner: 53.72 / 53.72 / 58.72 / 47.54 dB with the RF model against 49.62 / 49.31 / 54.39 / 43.61 dB with the twins at tt / ss_hot / ss_cold / ff_hot (``build/signoff/x_rf``).
   * - 37
     - A stage and its twin are the same drawing, so their extracted netlists may carry one model, and nothing would notice.
     - serious
     - The simulated netlists were read: every carrier device of the stages carries ``rfmode=1`` and none of the twins' does. ``gain_models`` fails when the two gains are within 0.5 dB, and ``make test`` runs it at every corner.
     - ``build/signoff/x_rf/spec/gain_models/tt/cells.spice``; ``make gain-models`` in CI.
   * - 38
     - The AC benches wire the stages themselves while the transients go through ``chain``, so the two could carry different joins and loads.
     - moderate
     - The AC benches take the RF nets' loads from ``benches/chain_wires.inc``, and a unit test holds its values equal to the chain level's. The loop-join test of row 35 reads both kinds of netlist. The two are not generated from one source.
     - ``tests/test_netlists.py``: passes.
   * - 39
     - The start-up bench runs the twins, which carry less gate charge than the RF model, so kicks and bias-tee time constants may be judged too light.
     - minor
     - The start-up bench was run once at every corner with the stages on the RF model in place of the twins (scratch copies of the decks). See the failure note "RF model stopped the chain's transients at turn-off".
     - With the stages on the RF model the start-up deck at tt did not finish in 30 minutes, where the twins' run takes 5.3 CPU minutes, and at ss_hot it ran through in 11 minutes but took steps too short for its table to record, so the post script refused a time column that does not increase (scratch copies of the ``make startup-gaps`` decks with a full sleep). The start-up row stays on the twins: 1.29 / 1.52 / 1.41 / 1.57 us after 500 us of sleep at tt / ss_hot / ss_cold / ff_hot (``make startup-gaps``).
   * - 40
     - ``signoff/rf.toml`` would judge the gain with the core's schematic as the last stage's load, about 2 dB above the same row in ``signoff/wake.toml``.
     - moderate
     - ``signoff/rf.toml`` lists the core and the tree with their layouts, so its gain is read on the extracted detector gate.
     - CI run of commit b3bd113: ``signoff/rf.toml`` gives 53.72 / 53.72 / 58.72 / 47.54 dB at tt / ss_hot / ss_cold / ff_hot, equal to ``signoff/wake.toml`` to the last digit, as both now simulate the same extracted blocks.
   * - 41
     - With the gain stage drawn, the planted sleep fault patched only the schematic, so LVS would fail and the sleep bench would simulate the unpatched drawing.
     - moderate
     - The patch now changes the stage's drawing with its schematic (the switch's gate line lands on EN), so LVS matches and the sleep bench sees the fault.
     - A patched clone gave 28.4 uA at tt against the 6 uA row (``signoff sim signoff/wake.toml sleep --corner tt`` in a scratch clone). The CI run of commit 5071c26 reported the fault uncaught, because the fault's entry did not rebuild the layouts and the twins' schematics after the patch, so both configurations still simulated the clean drawing. The entry now runs ``make layout``. In the CI run of commit a62323b that build failed, because two faults' builds at once broke the kit's PCell library (failure note "Two layout runs at once broke the kit's PCell library"), and the CI run of commit b3bd113 caught the fault.
   * - 42
     - The plan gives no CPU time for the new configurations and the extracted chain.
     - moderate
     - The drawn blocks' DRC, LVS and extraction take seconds. The new configurations run one AC pair and one sleep bench a corner.
     - CI run of commit b3bd113: 30 min 12 s of wall time and about 224 CPU minutes, against 19 min 44 s and 143 CPU minutes before the blocks were drawn. The chain bench takes 24 to 27 minutes a corner, because every drawn finger is a device of its own, and it is the critical path. The README says where the rest goes.
   * - 43
     - The specification puts the gain row and the return loss on the schematic, and no configuration judges them there any more.
     - minor
     - ``signoff/wake.toml`` judges every row on the extracted chain, which is the harder case, and ``make prelayout`` still prints the schematic's gain beside the pre-layout chain's. No configuration of its own was added.
     - ``make prelayout`` runs with ``--schematic``.
   * - 44
     - The wire estimates are capacitors to vss only, so the switch drives' edges never reach VBDET and the mirror lines that run beside them.
     - serious
     - The plan's routing puts the bias lines and the switch drives in channels of their own with a vss track between them. The chain level carries the coupling that is left, 0.005 fF per um of parallel run from the floorplan: 2.1 fF from each of EN, ENB and DIS onto vbdet and vbn and 1.3 fF onto vbgain. No run at twice that coupling was made.
     - ``startup`` at every corner in the CI run of commit b3bd113: 1.28 / 1.51 / 1.41 / 1.57 us at tt / ss_hot / ss_cold / ff_hot, with the couplings in. The RF gate comes within 0.3 mV of VBDET in 0.60 to 1.05 us (``gate_us``), and is not the slowest group at any corner.
   * - 45
     - RFIN's pad and route are left out, and they detune the match.
     - moderate
     - The pad and its ESD protection are outside the IP, whose port is RFIN. The integrator chooses the series coil with the pad, and the datasheet says so. With 150 fF on RFIN and the coil left at 52 nH the return loss is -4.1 dB at tt; with 40 to 43 nH it is back to -12.3 dB or better and the gain within 0.5 dB.
     - Scratch copies of the extracted tt and ss_hot rfgain decks with 150 fF on RFIN: 51.15 dB and -4.1 dB at 52 nH, 53.44 / 53.47 dB and -12.6 / -12.3 dB at 40 nH, 53.24 / 53.36 dB and -12.3 / -14.6 dB at 43 nH (tt / ss_hot).
   * - 46
     - The RF nets' loads were to come from floorplan distances rather than from the drawn pins.
     - minor
     - ``make floorplan`` places the drawn blocks and measures every route between their pin labels, each block's RF input at the height of the previous output. rf1 to rf3 are 12 um and rf4 55 um, to the core's rf pin on its spine. No test holds the pins' alignment.
     - ``make floorplan``: the route table in "Layout".
   * - 47
     - The sleep-current and power rows leave out the sequencer, which d_cosim runs without supply current.
     - moderate
     - The datasheet and README name the rows' scope as the analog chain.
     - None in CI; with the routed sequencer the sleep current exceeds 6 uA at ff_hot.
