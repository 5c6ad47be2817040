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
   through 2.6 kohm each, at a cost of about 0.08 dB of shunt loss each.

Bits-alone fixture biased at 0 V
   The first fixture for each bit alone held its ports at 0 V through the
   50 ohm port sources, so its switches had 1.2 V of drive and the cascade
   lost 1.6 dB less than the macro. The fixture ports now sit at the
   mid-bias, and the cascade agrees with the macro within 0.5 deg RMS.
