Design notes
============

These notes keep the figures that sized the blocks and every design failure
met so far, with its cause and fix. Figures are from the schematic unless a
note says otherwise.

Switch figures
--------------

The switch bench (``benches/rfsw.sp``, run with
``signoff sim signoff/meishift.toml rfsw --corner CORNER``) measures one
sg13_lv_nmos at L = 0.13 um with 2 um fingers, both channel terminals at 0.3 V
and the gate at vdd or 0 V through its 21 kohm rppd, by an AC analysis at
16.8 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ron W (ohm um)
     - Coff (fF/um)
     - Junction, each terminal (fF/um)
   * - tt
     - 1282 to 1286
     - 0.161 to 0.169
     - 0.26 to 0.34
   * - ss_hot
     - 1892 to 1901
     - 0.154 to 0.161
     - 0.28 to 0.36
   * - ff_cold
     - 946 to 947
     - 0.169 to 0.177
     - 0.24 to 0.32

The lower junction figure is for 20 fingers and the higher for 5, because the
end diffusions weigh less in a wide device. Against the plan's estimates, Ron
at tt is 7% higher and 58% higher at ss_hot, while Coff and the junctions are
about a third lower. Every bit was sized from these figures. The bits use
2.5 um fingers.

Element values
--------------

The bits were solved as lumped networks in ``meishift/network.py`` with the
switch figures above, ind_q12 inductors, the estimated wire loads and the
capacitor corners (0.9, 1.0 and 1.1 times nominal, with the ff, tt and ss
switch figures in turn). The solver (``meishift/solve.py``) minimises the loss
at tt and ss_hot while it holds the worst phase-step error over the band and
the three corners and the -16 dB match of each bit alone in both states.

Run cost
--------

CPU time of one run of each bench, measured with ``signoff sim`` one run at a
time on this machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU time
   * - rf (trim search, 16 states trimmed and untrimmed, bits alone)
     - tt
     - 28 s
   * - compress (16 states at two levels)
     - tt
     - 2 min 33 s
   * - function
     - tt
     - 15.0 min
   * - function
     - ss_cold
     - 14.4 min
   * - logic (Icarus)
     - none
     - under 5 s

The whole ``signoff run signoff/meishift.toml`` (35 rf runs, 5 function runs,
5 compress runs, the logic bench and both faults) took 15.6 minutes on 8 cores.

Failures and fixes
------------------

Common-node capacitance of the two-path bits
   With the plan's topology the common node of bit90 carries the junctions of
   four switches and the off arm, about 50 to 60 fF, and the best re-solve of
   bit90 reached only -11.5 dB of match (bit180 reached -16.5 dB but lost
   5.3 dB). We put a series inductor between each port and its common node,
   so that the common-node capacitance and this inductor form a short
   section of artificial line. With it bit180 reaches -17 dB and loses about
   2.5 dB at tt, and the 16 states at tt lose 7.0 to 9.2 dB against the
   plan's 10.4 dB. The solver then leaves bit90 with almost no low-pass
   capacitance, so its low-pass arm is a tee whose end capacitors are the
   switch junctions.

Port islands settle too slowly behind 10 kohm
   Each port island carries a 2 pF DC block, so behind the planned 10 kohm
   feed it has a 20 ns time constant and needs about 80 ns to reach 2%, longer
   than the start-up window. The mid-bias bench (``benches/midbias.sp``) gave
   111 to 208 ns of settling with such a load. The two port islands are now fed
   through 2.6 kohm each, at a cost of about 0.08 dB of shunt loss each. With
   these feeds the same bench settles in 111 ns at tt and 130 ns at ss_cold,
   set now by its three lumped 1.5 pF bit islands behind 10 kohm, which are
   heavier than any island of the core. The function bench measures the
   core's own islands (ready margin +7.9 ns at ss_cold).

Bits-alone fixture biased at 0 V
   The first fixture for each bit alone held its ports at 0 V through the
   50 ohm port sources, so its switches had 1.2 V of drive and the cascade
   lost 1.6 dB less than the macro. The fixture ports now sit at the
   mid-bias, and the cascade agrees with the macro within 0.5 deg RMS.

Two clock gates race on an asynchronous code change
   With one clock gate for the counter and one for the code register, both
   latches sample the same compare of the code pin against code_q. A change
   at the latch closing time can clock code_q without loading the kick
   counter, so ready stays high while the gates move. Each closed lgcp_1 also
   draws about 1.9 uA at 100 MHz. One gate now clocks every flop, the kick is
   loaded when code_q differs from its previous value (code_q_prev), and ready
   is masked while the two differ. The logic draws 2.9 uA in Active at tt
   (ngspice, the sequencer alone).

Ready rose with the start-up divider's hand-over kick
   In the first function run at tt, ready rose on the same edge that turned
   the start-up divider off after a code change, and the charge of its
   switches pushed the mid-bias and the trim islands out of the 2% band for
   another 1.5 to 2.4 ns (ready_margin_ns = -2.5). The start-up divider now
   lets go one clock before ready, so Re-settle is 4 clocks of start-up
   divider and one of the steady divider alone, as Settle is at wake-up.

Tone ring-down counted as settling
   The first post-processing held each node only between the mid-points of
   a tone window's ramps, so the tail of the tone and the charge it leaves on
   the DC blocks read as a node out of its band at the end of each window.
   Each node is now held from 0.5 ns before a window opens to 0.5 ns after it
   shuts, at its value before the window.

Function bench run time
   The sequencer maps to 71 cells and 957 transistors, and every time point
   of the whole macro costs about 60 ms of CPU in ngspice, almost all of it in
   the PSP models of the logic. The first deck (2.4 us, 3.5 ns tone windows,
   2 ps first step, 0.5 ns largest step, reltol 1e-4) took 23,373 points and
   24 minutes at tt. A slice of the first 340 ns took 7.8 minutes with
   reltol 1e-4 and 3.0 minutes with the default 1e-3, at about 4 ps a step
   inside the tone windows in both. The deck now runs 1.8 us with 1.5 ns
   windows.
   At ss_cold the same slice took 3.4 times as long with the same number of
   points and iterations, because Sparse 1.3 spent most of the run in the
   matrix solve at -40 C, and the whole run at ss_cold did not finish in
   30 minutes. With KLU the first 130 ns at ss_cold took 65 s against 254 s,
   and at tt KLU makes no difference, so the deck uses KLU. With KLU and
   reltol 1e-3 the ss_cold run stopped at 376 ns with timestep too small on
   clk, so the deck uses reltol 3e-4. One run then takes 15.0 minutes of CPU
   at tt and 14.4 at ss_cold (``signoff sim``, one run at a time), and the
   whole ``signoff run`` took 15.6 minutes on 8 cores (86 CPU-minutes).
