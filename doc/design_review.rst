Design review
=============

The plan was reviewed before design by reading and hand calculation, with the
requirements and the plan as the only inputs. A second reading of the plan
added three cases (C1 to C3). The first cut was then reviewed from a whole
sign-off run and its netlists (D1 to D5), and the plan for the drawn core and
the model by reading and hand calculation (L1 to L4). The signed-off macro was
read again from a clean-clone run (E1 to E5), and the plan for the next
revision by hand calculation (F1 to F5). The function waveforms of a
clean-clone run on the merged netlist were read against the settled bias
(G1 to G4), and the fixes for G1 and G2 by hand calculation (H1 to H3).
E1 is taken in part, as its row says. F2 and F5 belong to the
six-bit macro, which is not built yet, and G4, the spread of the CI cost,
is recorded under Run cost in the design notes. Each finding below is stated as the failing case,
with its severity, the fix and the run or test that covers it. Where a test is
still missing, the finding is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ten free-running flops at 100 MHz the sequencer alone draws 23 to
       33 uA at tt, so the macro exceeds the 40 uA active limit. In power-down
       a clock buffer ahead of the gates would pass 2 uA at ff_hot.
     - blocks idd_active, thins idd_pd
     - clk drives one AND2 with en, followed by one hand-placed
       sg13g2_lgcp_1 for every flop. It opens only during wake-up, Re-settle
       and a code change. One gate rather than two draws 1.9 uA less and
       removes a race between two latches that sample the same compare.
     - function bench, idd_active_ua at tt and idd_pd_ua at ff_hot
   * - R2
     - At ss_cold the code and ready changed on the same edge, while the
       switch gates behind 21 kohm still needed 12 to 36 ns to settle.
     - misses a requirement
     - Apply at count 7, ready at count 13, ready low during Re-settle.
     - function bench, ready_margin_ns at every corner; Icarus bench
   * - R3
     - A code applied after start-up ends kicks the mid-bias by about 24 mV,
       which the steady divider alone removes only after about 170 ns.
     - blocks wakeup and ready_order
     - the code is applied while the start-up divider is on, and the start-up
       divider is pulsed for N_KICK clocks after every code change.
     - function bench, wakeup_ns at ss_cold and ready_margin_ns
   * - R4
     - With trims held from tt, cap_cmim at 0.9 times nominal moves each
       bit's flat region up by about 5% and uses most of the phase budget.
     - blocks phase_rms at ff
     - element values solved over the three capacitor corners together.
     - ``tests/test_design.py`` (lumped networks at the three capacitor
       corners) and the rf bench at ff_cold and ff_hot
   * - R5
     - Two bits at the old -12 dB match, seen through their loss, add to
       about -7 dB. bit90's common node carries about 60 fF against a 38 fF
       pi end capacitor.
     - blocks s11 and s22
     - -16 dB for each bit alone at the worst corner as the design target,
       with series port inductors that absorb the common-node capacitance of
       bits 180 and 90. Before layout the bits alone reached -12.5 to
       -15.3 dB at their worst corner, so the target is still on the pending
       list, while the macro meets -9 dB at every corner.
     - before layout, the rf bench's bits alone and their cascade over 16
       states at every corner. On the drawn core the model bench prints
       each bit alone (bitN_match_db), and bit90 alone reaches only -5.2 to
       -6.0 dB, so the per-bit target is on the pending list. The rf bench's
       s11 and s22 hold the macro at every corner and sample
   * - R6
     - If vdd ramps with en high, the synchroniser and counter start in any
       state, so ready may be high with no bias.
     - misses a requirement
     - one asynchronous clear from en low, a saturating counter, and en low
       while vdd ramps as a datasheet condition.
     - Icarus bench, reset and recovery cases
   * - R7
     - A continuous 16.8 GHz tone over the whole function run costs 5 to 23
       CPU-minutes per corner.
     - blocks the CI time target
     - the tone is on only in short windows; the run was timed at tt and
       ss_cold before the deck was fixed.
     - CPU time of each function run, recorded in the design notes
   * - R8
     - With the tone running in the final power-down, bit22's output node
       swings 13 to 15 mV, above the 10 mV level limit.
     - blocks pd_level
     - the tone is off in every power-down window.
     - function bench, pd_level_mv at every corner
   * - R9
     - The tank inductor of bits 45 and 22.5 from the centre node to vss
       shorts a mid-biased island.
     - cannot be built as written
     - the tank sits between the centre node and C1, and C1 returns to vss,
       so no inductor of these bits reaches vss. M2's off capacitance is
       the whole tank capacitance.
     - rf bench on the macro (before layout also each bit alone and the
       cascade)
   * - C1
     - A code change at count 12, or in the last clock of Re-settle, changes
       code_q on the edge that raises ready, so ready is high for the whole
       settling time.
     - misses a requirement
     - every change of code_q from Apply onwards holds ready low and restarts
       a full Re-settle, with the clock gate open. The kick is loaded from
       code_q against its previous value, never from the asynchronous pin,
       and ready is masked while the two differ. The start-up divider is on
       for 4 clocks after code_q moves and ready rises one clock later.
     - Icarus bench, a code change on every clock from Apply, late
       changes at counts 11 to 14, and pin changes in the same time step as
       a clock edge
   * - C2
     - Capacitance-only extraction leaves out wiring and via resistance. At
       0.087 dB per ohm in series, 1.6 ohm per switch uses the whole margin
       of the loss limit at ss_hot.
     - blocks il after extraction
     - every switch terminal reaches top metal through via arrays, and the
       layout script reports each series track with its resistance from the
       kit's sheet and via figures. meishift_rf carries each pin's track,
       rounded up, in its own branch (0.1 to 1.8 ohm).
     - ``tests/test_layout.py`` (known strip and via array), the rf bench
       on the extracted core with the track branches
   * - C3
     - A model with typical elements gives every mismatch sample the same
       trim codes, so "after trim" would report untrimmed samples.
     - hides a missed phase_rms
     - the model's capacitor and switch parameters are fitted per sample at
       typical before the trim search, and a planted capacitor deviation
       must change the chosen code.
     - ``tests/test_model.py``: bit180's centre capacitor planted at 86 fF
       and 107 fF in a copy of the extracted core moves the code chosen on
       the model from 011 to 101 and 001. The rf bench prints the codes of
       the model and of the transistors' own table for every sample
   * - D1
     - The compress and function decks drove 63.2 mV of EMF through 50 ohm,
       which is -20 dBm available, while both called it -30 dBm.
     - hides a miss (compression row, function drive)
     - each deck states its level once in dBm and converts it by one
       formula. The post scripts print the available power they fit from the
       source and fail if it differs from the deck's level.
     - ``tests/test_measure.py`` (63.2 mV is -20 dBm, 20 mV is -30 dBm),
       tone_dbm in every compress and function run
   * - D2
     - The trim search chose each bank by its own bit's step error, and the
       chosen codes made the 16-state RMS worse at tt in five of six
       samples.
     - hides a miss (phase after trim)
     - both banks are searched together (64 pairs) with the 16-state RMS
       over the band as the objective, on the sample's own core at tt with
       meishift_rf's network added around it. The cascade of the bits alone
       was tried first and still made sample 1 worse, because its fixtures
       lack the core's node capacitance.
     - project row trim_gain (after-trim minus before-trim at most 0, tt,
       six samples), ``tests/test_rf_bench.py`` (planted best pairs)
   * - D3
     - The 16 states were centred near 16.3 GHz and their worst RMS sat at
       18.3 GHz at every corner.
     - thins phase_rms at every corner
     - inductors and the low-pass and shunt capacitors re-solved against the
       extracted core by least squares over the five corners.
     - the rf bench prints the RMS at every frequency and
       phase_rms_edge_excess_deg. At tt the worse edge is still more than
       1 deg over the centre, which is on the pending list
   * - D4
     - The function bench's phase per code differed from the S-parameters
       by 1 to 3 deg.
     - unexplained measurement error
     - the cause was the transient step of about 2.4 ps in the tone windows,
       where gear's integration error moves the phase of every state by
       about 10 deg. A step pacer holds the step near 1 ps in the windows.
       The fit then still started while the RF path rang, 0.1 to 0.5 deg
       off, so each window now waits 0.65 ns after its ramp.
     - function run at tt against the rf bench at 16.8 GHz, within 0.70 deg,
       most of it from the reference window taken during wake-up, and the
       ring-down measured on the RF path alone, both recorded in the design
       notes (Function deck)
   * - D5
     - benches/midbias.sp included the standard cells by a machine path, and
       the function bench left ready unloaded.
     - portability, realistic loads
     - $PDK_ROOT in the include, and ready drives one sg13g2_inv_1 input.
     - midbias and function benches
   * - L1
     - Series RF tracks inside the core have inductance that a
       capacitance-only extraction drops. A 100 um run across bit90 would
       take 6 deg from its high-pass arm.
     - hides a miss (phase, match)
     - every series track in the core is a stub of at most 14 um (7 pH) from
       a pin or a bus abutting its capacitor. The layout script reports each
       one, and meishift_rf carries each pin's stub in its own branch.
     - ``tests/test_layout.py``, the track report of ``make layout``, the
       rf bench on the extracted core
   * - L2
     - A wake-up budget of 140 ns would come after ready, so ready_order
       would fail.
     - blocks ready_order
     - a budget of 130 ns with at least 5 ns of ready margin on the
       extracted core. Settle is lengthened if extraction costs more.
     - function bench, wakeup_ns and ready_margin_ns on the extracted core
       at every corner
   * - L3
     - A bit model without the junctions of the switches that are on puts
       bit90's step about 3 deg off.
     - blocks the model row
     - the model carries Cj at both terminals in both states, and each
       terminal's capacitance to its switch gate, all fitted from the drawn
       switch in both states at the corner.
     - the model row at every corner, and the model bench's
       bit22_alone_deg to bit90_alone_deg (each bit alone of the model
       against the same bit of the extracted core)
   * - L4
     - Comparing two RMS figures lets opposite errors cancel, so a model
       3.2 deg off per state can read 0.
     - hides a miss (model row)
     - the model row is the RMS over states 1 to 15 and the band of model
       phase minus transistor phase, each state against its own state 0.
       The plain difference of the two RMS figures is printed beside it.
     - ``tests/test_model.py`` (every shifted state -1.6 deg on the
       transistors and +1.6 deg on the model gives 3.2 deg, in both
       orders), the model row
   * - E1
     - bit90's step slopes 8 deg across the band and sits 3.2 deg low at
       16.8 GHz, and no bit is matched alone (bit90 -5.5 dB), so the
       cascade meets its rows by cancellation between bits.
     - carries most of the error at tt
     - each bit is solved alone between 50 ohm ports on the extracted core
       (``model.transistor_bit``, ``meishift/alone.py``, ``meishift/tee.py``).
       Bits 22.5 and 45 get a series inductor at each port, bit180 narrower
       switches and smaller capacitors, and bit90 a narrow high-pass pair
       (40 and 90 um switches, 0.66 pF). The switches' collectors and via
       stacks were moved off the active area (Cds 19 to 23% lower), and the
       inductors solved again alone on that core. Bits 22.5 and 45 match
       -16.3 dB or better at every corner. bit180 misses -16 dB at ss_hot,
       ff_cold and ff_hot (-15.06 dB at worst), and bit90, solved for the
       macro's output match, -10.8 dB, both on ``signoff/pending``. The
       macro's phase error at tt fell from 4.34 to 1.76 deg.
     - model bench rows bit22_match, bit45_match and the step and balance
       rows of bits 22.5, 45 and 180 at tt; bit180_match and bit90_alone on
       ``signoff/pending``
   * - E2
     - At ss_cold every bit's step falls 3 to 5 deg short, with one sign.
     - sets the worst-corner phase error
     - bit45 with its wide bypass switch now moves at most 1 deg from tt to
       any corner. Bits 22.5 and 180 still move 2.6 and 1.4 deg with Ron and
       the MIM corner together. The order was chosen from the cascade of the
       bits alone over the five corners (180, 45, 22.5, 90), which is 1.71,
       4.18, 3.80, 3.54 and 2.78 deg at tt, ss_cold, ss_hot, ff_cold and
       ff_hot against 5.0.
     - the cascade_alone row of the model bench at every corner
   * - E3
     - At ss_cold the worst state loses 13.9 dB at 18.3 GHz against 12.0 dB
       at 16.8 GHz, and the loss row looks at 16.8 GHz alone.
     - unreported loss at the band edge
     - the rf bench prints the worst loss over states and band with its
       state and frequency (il_band_worst_db, il_band_worst_ghz,
       il_band_worst_state), and the reported row il_band carries it at
       every corner. The datasheet plots each state's loss and the worst
       state over the band. Keeping the low-pass sections from cutting off
       inside the band is part of the re-design of each bit.
     - the il_band row at the five corners, ``tests/test_measure.py`` and
       ``tests/test_rf_bench.py`` (a planted worst loss off the centre
       frequency, in both orders)
   * - E4
     - Every part chose the same trim codes, so the trim only re-centred the
       typical part and cost about 1 deg held at ss.
     - trim per sample adds nothing
     - with each bit centred alone, the nominal part chooses 011 and 011,
       next to the middle of each bank, and the trim gains 0.47 to 0.75 deg
       on every tt sample. trim180 reaches 2.75 of its steps either way of
       bit180's error at tt and trim90 3.40 of its steps.
     - the trim_gain row, the trim180_span and trim90_span rows of the model
       bench at tt (``measure.trim_span_steps``, ``tests/test_measure.py``)
   * - E5
     - A clean-clone CI run took 38 minutes and 196 CPU-minutes on 8 cores,
       about 100 of CI's 120 minutes on a 2-core machine.
     - leaves no room for six bits
     - the per-finger extracted core gave way to a merged netlist, and the
       compress and function decks were made cheaper (F1). The budget is
       90 CPU-minutes for both configurations.
     - ``.ci/run`` prints the wall and CPU time of each configuration's
       sign-off run and of the unit tests. Four clean-clone runs of rev A
       gave 89.2 to 106.4 CPU-minutes, and two of rev B's first cut 59.0
       and 68.2. Run cost in the design notes
   * - F1
     - The function deck's step ceiling is already 1 ns, and about half of
       its 10,300 points are the tone windows at about 1 ps, so lifting the
       ceiling saves nothing. Compress takes about 38,400 points.
     - blocks the CI budget
     - every transient run prints its time points and analysis time. The
       extracted core is simulated with each switch's fingers merged into
       one device by m (``meishift/merge_fingers.py``), through signoff's
       extracted key. Compress runs both levels in one transient per state
       on two copies of the macro at a fixed 1 ps step, and the function
       deck has shorter windows and no idle stretches.
     - ``tests/test_merge_fingers.py``. The merged and per-finger netlists
       compared on every rf, function and compress figure at tt and
       ss_cold, and 1 ps against 2 ps compared at tt and ss_hot, in the
       design notes
   * - F3
     - In a cascade the RMS over every state is
       sqrt((sum of e^2 + (sum of e)^2) / 4) in the bits' own step errors e.
       Corner errors share a sign, so six bits each 3 deg low pass a 3 deg
       gate a bit and give 9.72 deg together.
     - blocks the six-bit phase row at ss
     - the gate is the cascade of the bits alone at every corner with the
       tt trims held. The model bench prints it from each bit of the
       extracted core alone (cascade_alone_rms_deg, as S-parameters in
       cascade) and from the bits' step errors by the formula above
       (cascade_sum_rms_deg), with every order of the four bits.
     - ``tests/test_measure.py`` (six bits at -3 deg give 9.72 deg, rev A's
       ss_cold steps give 7.0 deg over the three band points, errors of
       either sign in both orders), ``tests/test_model.py`` (matched bits
       follow the formula), the model bench at the five corners
   * - F4
     - The cap corner moves the reference state of a resonant bit's ideal
       tee by 4.74 deg from 0.9 to 1.1 times, while its shifted state does
       not see C1, so Ron alone cannot hold the bit's step.
     - a corner-free resonant bit cannot be built
     - each resonant bit is sized so that M1's Ron shift offsets the MIM
       shift, and the crossed corners are recorded.
     - ``tests/test_network.py`` (the matched lossless 45 deg tee at 0.9,
       1.0 and 1.1 times its capacitance), the model bench's per-bit step
       errors at the five corners
   * - G1
     - When the start-up divider let go, the mid-bias stepped down by 5.3 to
       6.8 mV at every corner and came back with about 175 ns. At ss_cold
       and ss_hot ready rose 28 and 35 ns before the last island was within
       2% of its settled value, and the bench read +7 ns against a final
       value taken while the tail still moved.
     - ready_order met only against the wrong reference
     - the pmos of the start-up divider let go about 0.4 ns before the nmos,
       and the bottom half alone pulled 43 fC out of mid. The divider now
       meets mid through a pass switch on sink that opens before either
       rail switch, whose gates are behind about 1 ns of RC, with a
       half-size dummy and 1 kohm units. The step is 0.50 to 0.65 mV (0.2%),
       and mid is 0.25% low after the hand-off at ss_cold on the merged core
       (``benches/handoff.py``).
     - function bench at tt, ss_cold and ss_hot: hand-off step, wakeup_ns and
       ready_margin_ns against the settled value (Start-up hand-off in the
       design notes); ``tests/test_function_post.py`` (a 6 mV tail at the end
       of the steady stretch fails naming mid or the island, a settled step
       passes, ready ahead of a slow tail reads its known negative margin)
   * - G2
     - The phase reference window was taken during wake-up, 75 ns after
       enable, and read 0.47 deg (tt) to 1.22 deg (ss_cold) off a settled
       state 0000, an error carried into every code.
     - hides part of the phase error
     - the reference is code 0000 applied after ready at 432 ns, in its own
       window at 487.5 ns. The window held during wake-up is gone, and the
       post script fails a window that opens while ready is low.
     - function_tt and function rows (the worst code reads 5.87 deg at tt
       and 9.19 deg at ss_cold, against 5.44 and 7.81 deg with the held
       reference);
       ``tests/test_function_post.py`` (a held window 1.22 deg off the
       applied 0000 fails, the codes read against the applied 0000, and a
       reference read 1.22 deg late puts 1.22 deg on every code)
   * - G3
     - The planted fault in bit180's centre capacitor stopped reaching the
       simulation once the extraction, which is held to the schematic, was
       simulated, so only one planted fault was in a circuit.
     - one of two circuit faults missing
     - lead_cap_slip in ``cir/meishift_rf.sp``, the inductors' connections
       that the sign-off simulates from the schematic: the first lead of
       every inductor is entered as 51 fF for 15 fF. The bit models read the
       same line, so the model's figures move with it (the model's
       phase_rms_deg from 4.54 to 30.7 deg at tt). centre_cap_copy stays as a
       fault in the model. The nodal view of the RF path in the trim search
       now reads the leads from the netlist too, where it held 15 fF and
       20 pH as constants.
     - the s11 row (-7.78 dB at tt on a patched copy, against -9 dB), and
       ``tests/test_centre.py``
   * - H1
     - A drift check on every node at every event would fail at each code
       change, where bit90's low-pass gates are still tens of mV from their
       rail.
     - blocks the function bench
     - the settled value of the mid-bias and each island, the same in every
       state, is taken at the end of the steady stretch before power-down,
       where the drift check applies. Gates are compared with the rail they
       are driven to, and a node still outside its band before the next
       event fails with its name.
     - function bench at tt, ss_cold and ss_hot; ``tests/test_function_post.py``
       (a gate held 0.1 V off its rail fails naming the gate and the event)
   * - H2
     - The 4-bit count holds at most 15, so a later ready (N_READY = 18)
       would wrap the counter, ready would never rise and the start-up
       divider would run 11 clocks in 16. The 3-bit kick register loads 0
       for N_KICK = 8 the same way.
     - blocks ready_order at ss, and a wrapped count breaks ready
     - the count and kick registers take their widths from N_READY and
       N_KICK, and elaboration stops on counts out of order or a kick below
       2.
     - the logic bench, which runs the RTL at the shipped counts and at
       N_BOOST = 16, N_READY = 18 and N_KICK = 8 (the old RTL fails that
       run from edge 18), and the netlist at the shipped counts
   * - H3
     - A drift limit of a tenth of the 2% band passes a node still 0.78%
       from settled on a 175 ns tail.
     - lets an unsettled final value pass
     - the limit is 0.05% of the node's value over the last 40 ns of the
       steady stretch, and the hand-off itself no longer leaves a tail. The
       drift was 0.08 to 0.12 mV at the five corners against 0.14 to
       0.16 mV allowed. The earlier design moved 0.16 to 0.20 mV and fails.
     - ``tests/test_function_post.py`` (a 6 mV step 225 ns before power-down
       moves 0.43 mV and fails naming the node); the function runs of
       8fc8a80 read by the new post script
