Design review
=============

The plan was reviewed before design by reading and hand calculation, with the
requirements and the plan as the only inputs. A second reading of the plan
added three cases (C1 to C3). Each finding below is stated as the failing case,
with its severity, the fix and the run or test that covers it. Where the test
is not built yet, the finding is on ``signoff/pending``.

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
       bits 180 and 90. The bits alone reach -12.5 to -15.3 dB at their worst
       corner, so the target is still on the pending list, while the macro
       meets -9 dB at every corner.
     - rf bench, each bit alone and their cascade over 16 states, printed at
       every corner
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
     - rf bench, bits alone and cascade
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
     - the extracted RF path must carry wiring and via resistance, or the rf
       bench adds it in series from the drawn geometry.
     - not built yet (layout), on the pending list
   * - C3
     - A model with typical elements gives every mismatch sample the same
       trim codes, so "after trim" would report untrimmed samples.
     - hides a missed phase_rms
     - the model's capacitor and switch parameters are fitted per sample at
       typical before the trim search, and a planted capacitor deviation
       must change the chosen code.
     - not built yet (model), on the pending list. Until then the rf bench
       trims each sample on its own transistors at typical, and in the
       sign-off run sample 1 chose trim180 code 3 where the others chose 4
