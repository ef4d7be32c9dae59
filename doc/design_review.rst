Design review
=============

The architecture ("essa-wake architecture") was reviewed against the specification before any circuit was designed, and again later for two cases at the window row and the extracted core. The table keeps each finding with its failing case, its severity, what was done about it, and the test or run that covers it with its present result. Results name the run that made them. "CI" means the ``signoff run`` of ``signoff/wake.toml`` that ``make test`` starts, and ``signoff sim`` lines are single runs made while designing, on the schematic.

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
     - The third stage is its own cell, ``gain_stage_out``, with 300 unit headers and a 3 pF coupling capacitor.
     - ``rfgain`` prints each stage's gain at 902 and 928 MHz at every corner in CI. ``signoff sim signoff/wake.toml rfgain --corner C``: gain_min_db 46.1 (tt), 44.0 (ss_hot), 41.3 (ss_cold), 43.7 (ff_hot), all above 40 dB. ss_cold stays below the 46 dB aim because the headers leave saturation there (see the headroom note). ``power`` at tt: 8.04 uW.
   * - 2
     - With the series switch in the tail alone, the diode loads stay on VDD and the discharge switches draw current through them for the whole sleep, about 0.4 mA at ff_hot.
     - serious
     - PMOS switches on enb sit in series with the detector's diode loads and the preamp's loads, and the discharge switches pull to vss with no path from VDD.
     - ``sleep`` at every corner in CI. ``signoff sim ... sleep``: 2.12 uA (tt), 2.04 (ss_hot), 2.02 (ss_cold), 2.67 (ff_hot), against 6 uA. ``window`` at ss_hot after a full 994-cycle sleep (``signoff sim signoff/wake.toml window --corner ss_hot --at fullsleep=1``): window_us 2.5, decisions 1 and 0 at 5.5 us.
   * - 3
     - A trip search with the carrier would cost about 200 CPU minutes for the 40 offset samples, and CI about 320.
     - serious
     - Each sample searches the trip point without the carrier, by a slow ramp of the threshold under repeated strobes, and takes the step from one carrier transient read at the preamp's differential input, scaled by the replica's gain from a DC sweep.
     - One offset sample at ss_hot (``signoff sim signoff/wake.toml offset --corner ss_hot --samples 0``) took 164 s of CPU, against the planned 60 s. One chain run at ss_hot took about 11 minutes of CPU (``signoff sim signoff/wake.toml chain``, the four corners in parallel: 12.2 minutes of wall time, 45 CPU minutes), against the planned 10. The whole CI run (``make test`` on a clean clone) took 29 minutes of wall time and 223 CPU minutes on 8 cores.
   * - 4
     - The coupling-cap kick at gate rise disturbs the RF gate and VBDET, the threshold's reference, by more than the threshold allows.
     - serious
     - The output stage holds its output near its window level in sleep (a weak keeper), and the RF gate's bias resistor and coupling cap settle with a 0.19 us time constant. Not fixed: the detector and replica pairs, whose channels are inverted in sleep with their sources and drains discharged, give back about 3 pC at gate rise, which lifts VBDET by about 0.2 V. That move is common to detector and replica, so the decision holds, but VBDET and the RF gate take about 11 us to settle within 0.3 mV.
     - ``startup`` after a full 994-cycle sleep at every corner in CI, including V(RF gate) - V(VBDET) and VBDET itself to 0.3 mV. ``signoff sim ... startup``: 10.9 us (tt), 11.5 us (ss_hot), 11.0 us (ss_cold), against 2 us. Unmet and listed in the pending list.
   * - 5
     - The 31.6 mV drive was defined at different nodes in different benches; a 31.6 mV EMF behind the stage's output impedance leaves 9 to 20 mV at the gate.
     - serious
     - Every gain figure and every 31.6 mV drive is the amplitude at the RF transistor's gate. The core benches set their source from an .ac of the network and print the amplitude reached from the transient.
     - ``window`` and ``offset`` print gate_mv, and the offset bench prints the step (step_mv) while the window bench prints the step at the preamp output (preamp_step_mv). At ss_hot: 31.62 mV (window), 31.60 mV (offset), both within 2%. After a full sleep the window run reached 30.90 mV, 2.2% low, because its .ac is taken at the operating point of a short sleep. Step at ss_hot: 4.41 mV, below the 5.7 mV of the architecture's offset budget.
   * - 6
     - A preamp gain of 20 does not fit a passive load (2·A·n·UT of drop, 1.5 V at 70 C).
     - moderate
     - Preamp gain target of 5 with rppd loads, a 64 um² StrongARM input pair, and the latch's pairs counted in the offset budget.
     - The offset bench prints preamp_gain: 4.18 at ss_hot, short of 5 (4.63 at tt, 4.99 at ss_cold, 2.53 at ff_hot). The room for the load drop is set by the detector's output level against VBDET. The 40-sample offset row in CI: sigma of offset_per_step 0.143 against 0.1666, met on the schematic.
   * - 7
     - The strobe at 5.0 us halves the timing margin, and a core with a 5.6 us window figure would pass its row yet decide too early in the chain.
     - moderate
     - SMP rises on the falling edge in the last cycle (5.5 us), DOUT is captured on the rising edge that ends the window, and the SR latch holds DOUT while EN falls.
     - ``chain`` in CI at every corner. ``window`` prints its decisions at 5.5 us at every corner; ``signoff sim ... window``: window_us 2.5 (tt, ss_hot, ff_hot) and 1.5 (ss_cold), decisions correct at 5.5 us everywhere. The sequencer's timing is checked by ``make test-seq`` (SMP 5.49987 us after EN in d_cosim).
   * - 8
     - The sensitivity stretch was judged at the 3 mV threshold, which needs about 44 dB of gain for -66 dBm.
     - moderate
     - Sensitivity at zero offset with the threshold at half the step of the level under test.
     - Not built yet: the model and its bench stand in the pending list.
   * - 9
     - The window, offset and model-agreement rows require the extracted core, but the only configuration is of kind models and its benches include the schematic core, so all three could read as met with no extracted figure.
     - serious
     - A configuration of kind analog that lists the drawn core, with these rows on its extracted netlist, comes with the layout. Until then the three rows are judged on the schematic only, and the pending list says so under core_layout.
     - Not built yet (core_layout in the pending list).
   * - 10
     - The window row could pass on a strobe time that the sequencer never uses: a first correct strobe after 5.5 us, or a correct early strobe followed by wrong ones.
     - moderate
     - window_us is the earliest tested strobe from which every tested strobe up to 5.5 us decides correctly with and without the carrier. If either decision at 5.5 us is wrong, window_us is not printed and the row fails.
     - ``window`` at every corner in CI; the decisions at 5.5 us are printed (dec_carrier_5p5, dec_quiet_5p5).
