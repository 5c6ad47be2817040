Design notes
============

These notes keep the figures that sized the blocks and every design failure
met so far, with its cause and fix. The switch figures, the first element
values and the failures met before layout are from the schematic. The drawn
core, its re-solve, the mismatch and crossed-corner records and the run costs
are from the extracted layout, as each section says.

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

Those values were drawn, and the drawn core was then re-solved against its own
extraction (see Re-centring below). The values in ``cir/`` and
``cir/meishift_rf.sp`` are the re-solved ones.

Drawn core
----------

``layout/meishift_core.py`` draws meishift_core from the kit's PCells, placed
one at a time, and ``make layout`` writes ``build/gds/meishift_core.gds`` and
the track report ``build/meishift_core_tracks.csv``. The core is 443 by
182 um (80,646 um2). The RF path runs left to right in macro order on the
upper half: the input DC block, bit180, bit45, bit22, bit90 and the output
DC block (see Bit order). Every inductor pin, the island pins n_in, n1 and
n_out and the single vss pin sit on the top edge, rf_in and rf_out on the
side edges, and the controls, vdd and the mid-bias block on the bottom edge.

- Each high-pass switch's bus lies on its capacitor's top plate, and the two
  high-pass capacitors of a two-path bit share one Metal5 bottom plate, which
  is the hp_m node. The SPDT arms are mirrored about the bit's centre.
- Each trim bank is one row of 4.9 fF units with a dummy at each end, and
  both banks are the same cell.
- The divider units of each string are placed side by side in one
  orientation, with a dummy at each end tied to vss.
- Shunt capacitors hang their bottom plates on vss through a Metal4 rail
  under the RF row.

``signoff run signoff/meishift_core.toml`` ends SIGNOFF PASS on this layout
in 65 s in the CI run of commit 1c78a68: DRC (39 s), LVS (9 s), extraction
(6 s), the fault, and the core's loss row on the extracted core with its
fingers merged at the five corners (11.11 dB at tt, 12.01 dB at ss_cold,
12.01 dB at ss_hot, 10.57 dB at ff_cold and 10.86 dB at ff_hot, against
13 dB). The layout fault ``hpm_stub_open`` starts the
hp_m stub of bits 180 and 90 on TopMetal1, so it loses its Metal5 strip and
TopVia1 array. LVS catches it, because the hp_m pins no longer reach the
capacitors' bottom plates. The picture ``doc/meishift_core_layout.png`` is
made by ``make layout-png``.

Extracted capacitance
---------------------

The schematic estimated 5 fF on every RF node inside the core. The table
gives the total capacitance that Magic extracts on each core pin's net
(``signoff extract``, final layout), coupling included, and the part of it to
vss. The largest terms are the switch combs: about 0.16 fF per um of switch
width between drain and source, mostly Metal1 sidewall between the kit
cell's contact stripes, as much again as the switch's own off capacitance.
The table is from the drawing before the switch collectors were taken off
the active area, which cut the combs by about a fifth (see Switch collectors
off the active area).

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To vss (fF)
     - Net
     - Total (fF)
     - To vss (fF)
   * - rf_in, rf_out
     - 9.7, 10.0
     - 5.9, 5.8
     - b90_ca, b90_cb
     - 68.9, 68.9
     - 21.8, 21.8
   * - n_in, n_out
     - 26.6, 32.7
     - 19.2, 18.6
     - b90_hpm
     - 39.0
     - 24.0
   * - n1, n2, n3
     - 13.4, 7.4, 20.1
     - 7.4, 6.9, 8.2
     - b90_lpa, b90_lpb
     - 37.1, 37.4
     - 10.2, 9.6
   * - b22_c, b22_t
     - 23.5, 23.8
     - 7.2, 8.0
     - b90_lpm
     - 22.6
     - 15.4
   * - b180_ca, b180_cb
     - 72.8, 72.7
     - 22.9, 22.7
     - b45_c, b45_t
     - 17.6, 18.5
     - 6.3, 5.4
   * - b180_hpm
     - 13.2
     - 6.0
     - b180_lpm
     - 24.8
     - 17.1
   * - b180_lpa, b180_lpb
     - 43.1, 43.3
     - 12.2, 12.1
     -
     -
     -

The whole core carries 1474 fF of wiring capacitance.

Series tracks
-------------

Extraction carries capacitance only, so the layout script reports every
series RF track: its net, ends, layer, length, width, via cuts per level,
resistance from the kit's typical sheet and via figures, and inductance at
0.5 pH/um. Every track inside the core is a stub of at most 14 um from a pin
to its device, or a joint from a switch bus onto the capacitor it abuts, so
no long run crosses the core. ``cir/meishift_rf.sp`` carries one branch for
each core pin, between the pin and the network outside, with the largest
stub at that pin rounded up to 0.1 ohm and 1 pH.

.. list-table::
   :header-rows: 1

   * - Pins
     - Branch
   * - rf_in, rf_out
     - 0.1 ohm, 1 pH
   * - n_in, n1 (bit22's 32.5 um bypass switch)
     - 1.1 and 1.2 ohm, 3 pH
   * - b22_c, b22_t
     - 1.3 ohm, 2 and 4 pH
   * - b180_ca, b180_cb, b90_ca, b90_cb
     - 0.3 ohm, 1 pH
   * - b180_lpa, b180_lpb, b180_hpm, b90_lpa, b90_lpb, b90_hpm
     - 0.4 to 0.5 ohm, 9 pH
   * - b180_lpm, b90_lpm
     - 0.4 ohm, 1 pH
   * - n3, n_out, b45_c, b45_t
     - 0.4 to 1.2 ohm, 3 to 11 pH

The big switches reach 0.20 to 0.38 ohm per terminal, and the small ones 0.5
to 1.75 ohm, set by the kit cell's seven contacts per stripe (2 to 3% of
their on-resistance). The high-pass joints from a switch bus to its capacitor
(0.37 ohm and 1.3 pH in bits 180 and 90) lie between two devices inside the
core and have no pin, so no branch carries them.

A star pin such as n_in joins two stubs (the DC block and bit22's bypass
switch). Its branch sits between the pin and the inductor, so the current
that passes from one stub to the other inside the core does not see it.

Switch collectors off the active area
-------------------------------------

Every RF switch (the bypass and tank switches of bits 22.5 and 45, and the
high-pass and low-pass switches of bits 180 and 90) is now drawn by ``mos``
with ``collectors=True``. Its S/D stripes stay on Metal1 over the active
area and end in a Metal1 collector beyond the fingers, 0.6 um past the top
edge for the odd stripes and 0.7 um past the bottom edge for the even ones.
The even stripes cross the gate's poly bar on Metal1, so the bar is
contacted once, at its end, instead of at every finger. Each collector
widens into a Metal1 plate that meets its via stack, and both stacks start
2.5 um out from the active area. Metal1 now runs through the whole stack,
so the substrate tap of each switch sits 1.3 um beyond its lower bus and
the bias feeds land on the bus without a via. The trim and mid-bias
switches keep the former drawing, with Metal2 stripes over the even
fingers.

The drain-source capacitance of the drawing is the sum of the coupling
capacitors that Magic extracts between the switch's two terminal nets in
``build/extracted/meishift_core.spice``, divided by the switch's gate width.
The merged netlist carries the same capacitors. The device's own off
capacitance (0.16 fF/um at tt, see Switch figures) is in the PSP model and
is not counted here. The two nets of a two-path switch also carry other
shapes, so their coupling includes a little of the neighbouring bus and
strap. Before is commit a0bf071 and after is commit 8949264, each extracted
by ``make merged``.

.. list-table::
   :header-rows: 1

   * - Switch
     - Width (um)
     - Before (fF/um)
     - After (fF/um)
     - Change
   * - bit22 bypass (n_in to n1)
     - 32.5
     - 0.176
     - 0.139
     - -21.1%
   * - bit22 tank (b22_c to b22_t)
     - 25.0
     - 0.185
     - 0.143
     - -22.7%
   * - bit180 high-pass, each
     - 95.0
     - 0.168
     - 0.134
     - -20.0%
   * - bit180 low-pass, each
     - 100.0
     - 0.173
     - 0.140
     - -19.1%
   * - bit90 high-pass, each
     - 40.0
     - 0.169
     - 0.135
     - -20.4%
   * - bit90 low-pass, each
     - 90.0
     - 0.174
     - 0.141
     - -19.0%
   * - bit45 bypass (n3 to n_out)
     - 102.5
     - 0.169
     - 0.135
     - -20.2%
   * - bit45 tank (b45_c to b45_t)
     - 37.5
     - 0.174
     - 0.138
     - -20.9%

With the device's own 0.16 fF/um added, the total drain-source capacitance
falls by about a tenth. The cut came in three steps of the drawing. With
the collectors 0.3 um from the fingers and the even stripes widened to
0.21 um over the active area, the cut was only 12 to 16%. Keeping the even
stripes at the PCell's 0.16 um over the active area brought it to 17 to
21%, and moving the upper collector from 0.3 to 0.6 um added the rest.

The series resistance of each terminal comes from the track report
(``build/meishift_core_tracks.csv``, typical sheet and via figures, comb
and collector plate included). The upper terminals rise by 0.3 to 1.2%,
because the odd stripes run 0.6 um past the fingers to their collector.
The lower terminals fall by 2 to 8%, because their buses now carry Via1
over their whole area. Both terminals of every switch together are lower
than before. Every branch of ``cir/meishift_rf.sp`` still covers its pin's
largest stub, except at b90_ca and b90_cb, whose 0.3 ohm branches were
already below their low-pass and high-pass stubs (0.343 and 0.610 ohm
before, 0.347 and 0.617 ohm after).

.. list-table::
   :header-rows: 1

   * - Pin, terminal
     - Before (ohm)
     - After (ohm)
   * - n_in, n1 (bit22 bypass)
     - 1.023, 1.123
     - 1.034, 1.042
   * - b22_c, b22_t (bit22 tank)
     - 1.242, 1.241
     - 1.254, 1.140
   * - b180_ca or cb, low-pass and high-pass upper buses
     - 0.283, 0.293
     - 0.286, 0.297
   * - bit180 high-pass lower bus to its cap, b180_lpa or lpb
     - 0.419, 0.446
     - 0.395, 0.437
   * - b90_ca or cb, low-pass and high-pass upper buses
     - 0.343, 0.610
     - 0.347, 0.617
   * - bit90 high-pass lower bus to its cap, b90_lpa or lpb
     - 0.949, 0.488
     - 0.898, 0.477
   * - n3, n_out (bit45 bypass)
     - 0.381, 0.412
     - 0.384, 0.387
   * - b45_c, b45_t (bit45 tank)
     - 0.910, 0.999
     - 0.920, 0.927

The stacks take room. Each turned switch of the tee bits is 3.9 um wider,
so the core grows from 410.9 to 426.5 um by 182 um (77,625 um2). The SPDT
switches of bits 180 and 90 sit 2.2 um lower, so that their common stacks
still end at the core edge, and their arm buses and capacitors 3.9 um
lower. The arm stubs (b180_lpa, b90_lpa and their mirrors) grow from 7.0 to
8.95 pH and the centre stubs (b180_hpm, b90_hpm) from 6.8 to 8.75 pH, so
their branches in ``cir/meishift_rf.sp`` are 9 pH. The b90_lpa and b90_lpb
branches are 0.5 ohm, the report's 0.477 ohm rounded up. ``signoff run
signoff/meishift_core.toml`` ends SIGNOFF PASS on commit e39788d (DRC, LVS,
extraction, the hpm_stub_open fault, and the core's loss of 10.43, 11.92,
11.89, 9.62 and 9.94 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot).

Re-solve
~~~~~~~~

Each bit was re-solved alone on the new extraction with ``python3 -m
meishift.alone build/extracted/meishift_core_merged.spice --bit BIT --solve
NAMES``, with the names of its own inductors. bit90 was solved with
l90_hp and l90_lp only. With all three, l90_port moved by 2% (to 490 pH),
and the two alone gave the same figures within 0.3 dB and 0.1 deg.

.. list-table::
   :header-rows: 1

   * - Inductors
     - Before (pH)
     - After (pH)
   * - l22_1, l22_2, l22_pa, l22_pb
     - 99, 2887, 183, 142
     - 104, 3309, 202, 141
   * - l45_1, l45_2, l45_pa, l45_pb
     - 212, 2322, 302, 397
     - 205, 2344, 300, 352
   * - l180_port, l180_hp, l180_lp
     - 300, 429, 517
     - 402, 493, 610
   * - l90_port, l90_hp, l90_lp
     - 499, 1225, 533
     - 499, 1203, 511

The solve gave 596 pH for l180_lp. With it, the trim180 axis of the
transistors' table was flat between 011 and 100 (2.057 and 2.050 deg at
tt), the model chose 011 and the transistors 100, and trim_gain was
missed on all six samples at tt (+0.001 to +0.092 deg). At 610 pH the
model and the transistors both choose 010 and 011 at tt, and the trim gains
0.62 to 0.71 deg on every sample. At 600 pH the table had two valleys
(010 and 100 on the model, 100 and 011 on the transistors). The nominal
part's codes are therefore 010 and 011 (011 and 011 before), and
``benches/function.sp`` and ``benches/compress.sp`` drive them.

Without the re-solve, the redrawn core with the former inductors misses
the tt step rows of the model bench (bit45 1.99 deg, bit90 3.31 deg), and
the nominal part chooses 011 and 001.

Bits alone
~~~~~~~~~~

Model bench (``signoff sim signoff/meishift.toml model --corner CORNER``,
extracted layout, nominal part, tt trims held) on commit a0bf071 and on
commit e39788d. Each cell gives before / after.

.. list-table:: Worst match of both states over the band (dB)
   :header-rows: 1

   * - Corner
     - bit22
     - bit45
     - bit180
     - bit90
     - Cascade of the bits alone (deg)
   * - tt
     - -16.73 / -17.12
     - -17.73 / -18.22
     - -18.06 / -18.79
     - -14.13 / -13.92
     - 2.02 / 2.15
   * - ss_cold
     - -16.71 / -17.22
     - -16.91 / -17.77
     - -16.55 / -17.08
     - -12.48 / -12.34
     - 5.18 / 5.53
   * - ss_hot
     - -16.55 / -17.13
     - -16.54 / -17.27
     - -15.94 / -15.77
     - -12.29 / -12.17
     - 4.73 / 5.07
   * - ff_cold
     - -17.23 / -17.51
     - -16.91 / -19.39
     - -16.23 / -16.26
     - -14.10 / -13.74
     - 4.25 / 2.70
   * - ff_hot
     - -17.14 / -17.47
     - -17.27 / -18.92
     - -16.75 / -16.91
     - -14.30 / -13.97
     - 3.87 / 2.25

.. list-table:: Step error over the band (deg) and loss balance at 16.8 GHz (dB)
   :header-rows: 1

   * - Corner
     - bit22
     - bit45
     - bit180
     - bit90
   * - tt
     - 0.67 / 0.65, 0.32 / 0.27
     - 0.99 / 0.70, 0.33 / 0.34
     - 0.83 / 0.20, 0.01 / 0.01
     - 1.60 / 0.92, 0.12 / 0.06
   * - ss_cold
     - 2.70 / 3.15, 0.02 / 0.06
     - 0.76 / 1.36, 0.37 / 0.39
     - 2.40 / 1.55, 0.07 / 0.08
     - 2.04 / 1.60, 0.04 / 0.12
   * - ss_hot
     - 2.55 / 3.01, 0.02 / 0.06
     - 0.65 / 1.26, 0.36 / 0.38
     - 2.17 / 1.30, 0.08 / 0.09
     - 1.92 / 1.50, 0.09 / 0.17
   * - ff_cold
     - 2.63 / 2.63, 0.52 / 0.47
     - 1.29 / 1.15, 0.31 / 0.32
     - 3.26 / 1.69, 0.12 / 0.10
     - 1.60 / 1.74, 0.26 / 0.20
   * - ff_hot
     - 1.70 / 1.67, 0.47 / 0.42
     - 1.30 / 1.11, 0.33 / 0.35
     - 3.32 / 1.84, 0.12 / 0.10
     - 1.41 / 1.48, 0.18 / 0.12

Every tt row of the model bench is met, and bits 22.5 and 45 match -17.1 dB
or better at every corner. The model row (model against transistors) is
0.25 to 0.47 deg, against 0.29 to 0.51 deg before. The solve centres each
bit at tt, which moves the steps of bits 22.5 and 45 further off at ss. The cascade of the bits
alone is therefore worse at ss_cold (5.53 deg) and better at ff. bit180
alone matches -15.77 dB at ss_hot (-16.17 dB with l180_lp at 596 pH), and
bit90 -12.17 dB.

Macro
~~~~~

rf bench on the extracted core (``signoff sim signoff/meishift.toml rf
--corner CORNER --samples 0``, nominal part), commit a0bf071 against
commit e39788d, before / after.

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS after trim (deg)
     - Loss, worst state (dB)
     - Gain RMS (dB)
     - S11 (dB)
     - S22 (dB)
     - Edge excess (deg)
   * - tt
     - 2.14 / 2.03
     - 10.64 / 10.43
     - 0.28 / 0.26
     - -13.65 / -14.81
     - -13.31 / -12.67
     - 1.08 / 0.81
   * - ss_cold
     - 5.00 / 5.36
     - 12.25 / 11.92
     - 0.29 / 0.29
     - -13.19 / -14.19
     - -11.84 / -12.87
     - -0.12 / 1.07
   * - ss_hot
     - 4.55 / 4.90
     - 12.22 / 11.89
     - 0.29 / 0.28
     - -13.12 / -14.22
     - -11.98 / -13.01
     - -0.03 / 1.17
   * - ff_cold
     - 4.34 / 2.90
     - 9.76 / 9.62
     - 0.33 / 0.30
     - -12.66 / -13.26
     - -14.06 / -12.62
     - 2.46 / 1.54
   * - ff_hot
     - 3.95 / 2.44
     - 10.10 / 9.94
     - 0.33 / 0.30
     - -12.89 / -13.65
     - -13.89 / -12.64
     - 2.49 / 1.39

The six samples at tt (``signoff sim signoff/meishift.toml rf --corner tt
-j 2``, commit e39788d) all choose 010 and 011 and give 2.00 to 2.08 deg
after trim, trim_gain -0.71 to -0.62 deg, a loss of 10.41 to 10.44 dB,
S11 -14.80 dB and S22 -12.62 dB or better. The loss at ss_cold is 0.33 dB
lower and the worst match 0.8 dB better, while the RMS after trim at
ss_cold rises by 0.36 deg, with the steps of the bits alone. The loss is
still 1.1 dB over the 10.8 dB allocated to rev B.

With the new trims in their decks, the function bench gives the worst phase
of an applied code against 0000 as 1.91 deg at tt and 5.32 deg at ss_cold
(1.80 and 6.21 deg in the clean-clone run of cd14d93), with wake-up, ready
margin, currents and power-down level met, and the compress bench 0.61 deg
at tt and 0.90 deg at ss_cold against 1 deg (``signoff sim
signoff/meishift.toml function`` and ``compress``, commit e39788d, extracted
core, sequencer cells as transistors). The other corners of these two
benches were not run.

Re-centring on the extracted core
---------------------------------

``meishift/centre.py`` simulates the core (schematic or extracted) as a
23-port: each RF pin is held by a voltage source and driven in turn, so each
AC run gives one column of the core's admittance. States and trim codes are
built by superposition of each state bit and each trim bit alone, which
agrees with full runs at tt to 1e-4 deg. meishift_rf's inductors, leads and
track branches are then added by nodal analysis in numpy. On the schematic
at tt this reproduced the rf bench's RMS at every frequency within 0.03 deg.
ngspice's own sp analysis was no use here, because its run time grows about
tenfold for every port past eight.

A state bit or a trim bit changes the core's admittance only among its own
bit's pins: outside that block the change is below 1e-5 of the change inside
it. The base setting drives all 23 pins, and every other setting drives only
its bit's four or six pins, which takes the deck from 253 AC runs to 79 and
from 65 s to 25 s at tt. The macro's phase at any trim pair moved by at most
0.003 deg.

With the first cut's element values the extracted core gave 25 deg RMS and
15.9 dB of loss at tt (as drawn, trims 100). The re-solve was done in three
steps, each a least-squares fit of the squared RMS at every frequency and
corner, with tt counted twice and steep penalties for loss over 12 dB, match
over -10.5 dB and gain error over 0.85 dB:

- the ten inductors alone, which reached 7 to 9.7 deg at the corners with the
  trims at the ends of their range;
- the inductors with added shunt capacitance at the low-pass and shunt pins,
  which asked for 29 fF end capacitors in bit180 (21 fF before), new 8.6 fF
  end capacitors in bit90, 77 fF in bit45 (70 fF) and 44 fF in bit22
  (32 fF). These were drawn, bit180's centre capacitor was cut from 111 to
  96 fF to bring its trim back towards the middle of its range, and the core
  was extracted again;
- the ten inductors once more on the final extraction.

.. list-table::
   :header-rows: 1

   * - Inductor
     - First cut (pH)
     - Re-solved (pH)
   * - l22_1, l22_2
     - 143, 2313
     - 142, 1619
   * - l180_port, l180_hp, l180_lp
     - 394, 525, 592
     - 296, 391, 471
   * - l90_port, l90_hp, l90_lp
     - 227, 415, 190
     - 486, 734, 462
   * - l45_1, l45_2
     - 168, 1648
     - 137, 1231

The nominal part then chooses trims 010 and 010 at tt. The numpy figures
with those trims held were 4.31 deg at tt and 7.46 deg at ss_cold, and the
rf bench on the extracted core gave 4.34 deg at tt (``signoff sim
signoff/meishift.toml rf --corner tt``).

Resonant bits alone
-------------------

Bits 45 and 22.5 are sized each alone between 50 ohm ports, as
``model.transistor_bits`` cuts them from the extracted core: the bit's own
core pins (its switches with their combs and junctions, C1, its DC block and
the pins' wiring), its track branches, and its inductors with their leads
and Q of 12. ``meishift/tee.py`` resizes the switches and C1 in a copy of
the merged extraction, where a switch of m fingers is m devices and its comb
and gate wiring scale with m, so the core admittance is linear in each
switch's fingers. One extra copy a corner then gives every size by
superposition, within 0.01 deg of a resized netlist at the five corners,
and the sizes and inductors are searched in numpy.

Each tee has a series inductor at both of its ports, outside the core:
l22_pa between rf_in and the input DC block, l22_pb between bit22 and
bit180's port inductor, l45_pa between bit90's port inductor and bit45,
and l45_pb between the output DC block and rf_out. With them the port
capacitance (the connection of L1, the pin, the DC block's bottom plate and M1's
junctions) becomes a short section of line, as at the ports of the
two-path bits. That lets bit45's bypass switch be twice as wide, so its
step barely follows Ron, and it is what brings both bits to -16 dB alone.

.. list-table::
   :header-rows: 1

   * - Element
     - Rev A
     - Now
     - Reason
   * - bit22 M1 (bypass)
     - 15 um
     - 32.5 um
     - loss balance of the two states
   * - bit22 M2 (tank)
     - 75 um
     - 25 um
     - off capacitance and comb tune L2 (2887 pH)
   * - bit22 C1
     - 5.33 um (44 fF)
     - 5.03 um (39 fF)
     - shunt of the tee
   * - bit45 M1 (bypass)
     - 47.5 um
     - 102.5 um
     - 12 ohm on, so the step moves 1 deg from tt to any corner
   * - bit45 M2 (tank)
     - 52.5 um
     - 37.5 um
     - off capacitance and comb tune L2 (2322 pH)
   * - bit45 C1
     - 7.1 um (77 fF)
     - 3.28 um (17 fF)
     - shunt of the tee; the port sections carry most of the phase
   * - port inductors
     - none
     - l22_pa 183, l22_pb 142, l45_pa 297, l45_pb 405 pH
     - line sections with the port capacitance

The sizes and the four inductors of each tee were searched by differential
evolution (seed 1) for the least step error at any of the five corners,
with the step at tt held within 1 deg of nominal over the band, the two
states' loss at 16.8 GHz within 0.3 dB at tt, the match of either state at
every corner under a bound, and a small weight on the loss at ss: bit45
with a bound of -18 dB on the extraction of commit 53d9482, and bit22 with
-17 dB on a first drawing with port inductors (``python3 -m meishift.tee
build/extracted/meishift_core_merged.spice --search bit22 --match -17``).
The drawn core was then extracted and the inductors solved on it for each
bit alone (``--inductors bit22 --match -17`` and ``--inductors bit45
--match -18``): l22_1 97, l22_2 2792, l22_pa 196, l22_pb 129, l45_1 213,
l45_2 2357, l45_pa 323 and l45_pb 374 pH.

With these values alone the trims of the nominal part came to 000 and 010,
at the end of trim180's range, because rev A's bits 180 and 90 are not yet
solved alone. ``cir/meishift_rf.sp`` therefore holds the eight inductors
re-fitted on the macro for its worst RMS over the five corners with the
trims held at 011 and 001, a penalty unless that pair beats the end codes
by 0.3 deg at tt, each tee's step at tt within 1.5 deg and its match under
-16 dB (``python3 -m meishift.tee build/extracted/meishift_core_merged.spice
--refit --trims 3,1 --bit-match=-16,-16 --evaluations 300 --avoid
"0,1;0,2;0,3;7,1;7,2;7,0;0,0"`` with the values alone in the netlist,
Nelder-Mead on the core admittance of ``centre.core_set``). The values
moved by 2 to 10%, and the nominal part now chooses 010 and 001 on the model
and on the transistors. Bits alone with the values in ``cir/`` (commit
b77d681, extracted layout, nominal part, ``model.transistor_bits`` on
``centre.core_set``; step errors at 15.3, 16.8 and 18.3 GHz, match the
worse of S11 and S22 over the band, loss at 16.8 GHz, each in the
reference and the shifted state):

.. list-table::
   :header-rows: 1

   * - Bit, corner
     - Match (dB)
     - Step error (deg)
     - Loss (dB)
   * - 22.5, tt
     - -16.7, -17.6
     - +0.17, +0.19, +0.67
     - 1.33, 1.65
   * - 22.5, ss_cold
     - -16.7, -16.7
     - -2.23, -2.65, -2.69
     - 1.58, 1.56
   * - 22.5, ss_hot
     - -16.5, -16.8
     - -2.11, -2.51, -2.53
     - 1.58, 1.56
   * - 22.5, ff_cold
     - -17.2, -18.1
     - +1.73, +1.90, +2.63
     - 1.15, 1.67
   * - 22.5, ff_hot
     - -17.1, -18.0
     - +1.02, +1.09, +1.70
     - 1.20, 1.67
   * - 45, tt
     - -20.0, -17.1
     - +0.98, +0.09, +0.89
     - 1.42, 1.75
   * - 45, ss_cold
     - -19.0, -16.3
     - +0.09, -0.78, -0.17
     - 1.58, 1.95
   * - 45, ss_hot
     - -18.7, -16.0
     - +0.20, -0.67, -0.08
     - 1.58, 1.94
   * - 45, ff_cold
     - -18.7, -16.6
     - +1.28, +0.23, +1.09
     - 1.33, 1.64
   * - 45, ff_hot
     - -19.2, -17.0
     - +1.29, +0.18, +0.97
     - 1.36, 1.70

Both bits match -16 dB or better at every corner, their steps at tt are
within 1.0 deg of nominal over the band, and the two states' losses at
16.8 GHz are within 0.33 dB at tt. The aim of -20 dB at tt is reached only
in bit45's reference state. bit45 moves at most 1.3 deg from tt to any
corner. bit22 still moves 2.8 deg to ss_cold and 1.9 deg to ff_cold: its
bypass is narrow and the tee's own C1 and M2 set the step, and no size
with port inductors moved less with the match held under -16.5 dB (2.9 and
1.6 deg). Against rev A (bit22 -12.2 dB, +0.41, -1.31 and +1.69 deg at
16.8 GHz at tt, ss_cold and ff_cold; bit45 -11.3 dB, -2.34, -6.59 and
+0.05 deg), the worst step error over the band and the corners falls
from 7.2 to 1.3 deg for bit45 and from 2.9 to 2.7 deg for bit22.

The macro on the extracted core (``signoff sim signoff/meishift.toml rf
--corner CORNER --samples 6 -j 1``, commit b77d681, nominal part and six
samples, trims chosen on the model 010 and 001 for the nominal part):

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS after trim (deg)
     - Before trim (deg)
     - Loss, worst state (dB)
     - Gain error (dB)
     - S11, S22 (dB)
   * - tt
     - 4.41 (samples 4.35 to 4.47)
     - 6.17
     - 10.48
     - 0.44
     - -10.71, -11.48
   * - ss_cold
     - 5.59 (5.41 to 5.60)
     - 5.05
     - 11.58
     - 0.40
     - -11.00, -11.65
   * - ss_hot
     - 4.93 (4.76 to 4.94)
     - 5.60
     - 11.56
     - 0.39
     - -11.02, -11.40
   * - ff_cold
     - 5.53 (5.45 to 5.75)
     - 6.16
     - 9.84
     - 0.52
     - -10.65, -11.12
   * - ff_hot
     - 5.25 (5.16 to 5.46)
     - 5.90
     - 10.17
     - 0.53
     - -10.50, -11.09

Every locked row of these runs is met: phase_rms_tt 4.41 deg against
5.6 deg, trim_gain -1.69 deg or better on the samples at tt, the worst
sample 5.75 deg against 9 deg, loss 11.61 dB on a sample at ss_cold, gain
error 0.53 dB and match -10.47 dB on samples. Against rev A's CI run (7.34
deg and 12.02 dB at ss_cold on samples) the worst RMS falls by 1.6 deg and
the loss by 0.4 dB, still 0.8 dB above the 10.8 dB that meishift6 needs.
The model bench (``signoff sim signoff/meishift.toml model --corner
tt``, ``ss_cold`` and ``ff_hot``) gives 0.35, 0.31 and 0.37 deg of model
against transistors, each bit alone within 0.46 deg, and bits 22.5 and 45
alone of the transistors at -16.7 and -17.1 dB at tt (bit22_match_db and
bit45_match_db), -16.7 and -16.3 dB at ss_cold. ``signoff run
signoff/meishift_core.toml`` ends SIGNOFF PASS on the drawn core (worst
loss 11.58 dB).

The transient benches with the nominal part's codes 010 and 001
(``signoff sim signoff/meishift.toml function --corner CORNER`` and
``compress``, commit b77d681, extracted core, the sequencer as the kit's
transistors): the phase error (worst of codes 1111, 1001, 1010 and 1100 at
16.8 GHz) is 2.48, 3.40, 3.15, 3.75 and 3.00 deg at tt, ss_cold, ss_hot,
ff_cold and ff_hot, against 5.44 and 7.81 deg at tt and ss_cold in rev A.
Wake-up is 125.7 to 127.4 ns and the ready margin 6.09 ns or more, and every
row of the function bench is met at the five corners. Compression from -30
to 0 dBm is 0.66, 0.70, 0.83 and 0.55 deg at tt, ss_cold, ss_hot and
ff_hot, against rev A's 0.89 deg at tt (Function bench run time, under
Failures and fixes) and 0.94 deg at ss_hot (the CI run of commit 1c78a68);
ff_cold was not run.

At the crossed corners, where the cap corner and Ron move the steps the
same way, bit22 alone is off by -2.97 deg at ss_bcs_cold and +2.67 deg at
ff_wcs_cold at 16.8 GHz (against -2.65 and +1.90 deg at ss_cold and
ff_cold), and bit45 by -1.02 and +0.58 deg (against -0.78 and +0.23 deg),
with both bits' match at -16.4 dB or better (``python3 -m meishift.tee
build/extracted/meishift_core_merged.spice --limits crossed/crossed.toml
--corners ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot``, commit b77d681).
``make crossed RECORD_JOBS=1`` on the same commit (extracted layout,
nominal part, trims chosen at tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ff_1v14_hot
     - ss_1v26_cold
   * - RMS after trim (deg)
     - 5.20
     - 4.81
     - 6.19
     - 5.88
     - 5.12
     - 5.81
   * - before trim (deg)
     - 4.67
     - 4.75
     - 8.25
     - 7.94
     - 5.03
     - 7.83
   * - loss, worst state (dB)
     - 11.93
     - 11.90
     - 9.55
     - 9.87
     - 10.73
     - 10.40
   * - gain error (dB)
     - 0.57
     - 0.58
     - 0.36
     - 0.36
     - 0.54
     - 0.37
   * - S11, S22 (dB)
     - -10.1, -11.0
     - -10.1, -10.8
     - -11.3, -11.7
     - -11.2, -11.6
     - -10.3, -11.3
     - -11.1, -11.5

Against rev A's record in Crossed corners the phase error falls at the ss
crossings (5.20 against 6.98 deg at ss_bcs_cold), stays within 0.2 deg at
the ff crossings with wcs passives and rises by 0.5 deg at ff_1v14_hot and
0.2 deg at ss_1v26_cold. The worst loss falls from 12.52 to 11.93 dB.

The cascade of the four bits alone, RMS over the 16 states and the band
with the trims chosen at tt on the transistors' table and held (numpy on
the core admittance of ``centre.core_set``, not a signoff row):

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - rev A (trims 011, 010)
     - 4.28
     - 7.20
     - 6.55
     - 5.67
     - 5.14
   * - port inductors, values alone (000, 010)
     - 4.17
     - 5.76
     - 5.11
     - 4.85
     - 4.59
   * - port inductors, re-fitted (010, 001)
     - 4.46
     - 5.76
     - 5.10
     - 5.48
     - 5.21

The budget of 5.0 deg at every corner is missed by 0.8 deg at ss_cold.
There, bits 22.5 and 45 alone add 2.2 deg by the cascade formula
(-2.65 and -0.78 deg at 16.8 GHz), and bit180 and bit90 the rest, bit90
being 6 to 7 deg low at 15.3 GHz and 8 to 12.5 deg high at 18.3 GHz alone
at every corner.

Two-path bits alone
-------------------

Each two-path bit is judged alone between 50 ohm ports. ``meishift/alone.py``
cuts the bit from the core's admittance at each corner (``centre.core_set``
on the merged extracted netlist), keeps its own inductors, leads and track
branches outside, shorts every other core pin and holds both trim banks at
code 4, as ``model.transistor_bits`` does for the model bench. It prints the
match of each state, the step error at 15.3, 16.8 and 18.3 GHz and the loss
of both states at 16.8 GHz, and the cascade of the four bits alone, whose RMS
over the 16 states is sqrt((sum of e^2 + (sum of e)^2) / 4) in the bit step
errors e. With ``--solve`` it re-solves one bit's inductors for that bit
alone.

The switch widths and capacitors were sized on a lumped numpy model of the
two-path bit, with the switch, cap_cmim and rppd figures fitted at each
corner on the drawn switch (``model.primitive_fit``) and the extracted wiring
capacitance of the bit's nets scaled with switch width. At the rev A sizes
that model agreed with the extracted bit within 0.9 deg of step and 0.3 dB
of match at every corner. It was a design aid only and is not kept in the
project. The drawn sizes were then checked, and the inductors re-solved, on
the extracted core.

bit180
~~~~~~

bit180 was solved alone for zero step slope at 16.8 GHz at tt, match at
every corner and equal loss in both states. Narrower switches than rev A's
lower the junction and comb load of the common nodes, which the port
inductors then absorb, and a smaller centre capacitor puts the step at trim
code 4.

.. list-table::
   :header-rows: 1

   * - Element
     - Rev A
     - Now
   * - xs_hpa, xs_hpb
     - 110 um, 44 fingers
     - 95 um, 38 fingers
   * - xs_lpa, xs_lpb
     - 145 um, 58 fingers
     - 100 um, 40 fingers
   * - xc_hpa, xc_hpb
     - 245 fF (12.72 um)
     - 225 fF (12.25 um)
   * - xc_lpa, xc_lpb
     - 29 fF (4.34 um)
     - 20 fF (3.66 um)
   * - xc_lpm
     - 96 fF (7.96 um)
     - 70 fF (6.81 um)
   * - l180_port, l180_hp, l180_lp
     - 296, 391, 471 pH
     - 300, 429, 517 pH
   * - l90_port, l90_hp, l90_lp
     - 486, 734, 462 pH
     - 409, 685, 413 pH

The core is now 456 by 182 um (82,954 um2). On the new extraction the
common nodes of bit180 carry 56.7 fF (18.2 fF to vss) against 72.8 fF, its
low-pass end nodes 31.7 fF against 43.1 fF, and the whole core 1406 fF of
wiring capacitance. The low-pass arm stubs reach 0.45 ohm, so their track
branches are now 0.5 ohm. ``signoff run signoff/meishift_core.toml`` ends
SIGNOFF PASS on this layout (DRC, LVS, extraction and the layout fault).

With its inductors solved for the bit alone (394, 505 and 616 pH), bit180
matched -20.0 dB at tt and -16.3 dB at worst (ss_hot), its step erred by
+0.17, -0.02 and -0.07 deg at tt, its states lost 3.20 and 3.08 dB, and its
step moved by about -0.95 deg to ss_cold and +0.95 deg to ff_hot at
16.8 GHz, against -1.9 and +1.7 deg for rev A's bit180 alone. The macro then
missed its match (S11 -8.30 dB at tt on the rf bench), because rev A's
cascade met -9 dB by cancelling bit180's reflection against bit90's (bit90
alone matches -5.5 dB). The inductors of both two-path bits were therefore
re-solved together, in least squares on the extracted core against
bit180's own targets and the macro's match, phase and loss at the five
corners. Among the solutions that kept bit180 within its targets, the one
whose typical part takes a clear gain from its trim was chosen, because a
nominal part whose best codes lie next to 100 and 100 lets a one-code slip
of the model make the trim worse (trim_gain at tt went to +0.15 deg on two
of six samples with 304, 432 and 522 pH). bit90 keeps its rev A core (see
Failures and fixes).

Each bit alone on the extracted core of commit ada14d1 (``python3 -m
meishift.alone build/extracted/meishift_core_merged.spice``), both trims at
code 4. Match is given for the reference and the shifted state, the step
error at 15.3 / 16.8 / 18.3 GHz, and the loss of the reference and the
shifted state at 16.8 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bit
     - Match (dB)
     - Step error (deg)
     - Loss (dB)
   * - tt
     - bit180
     - -18.5 / -19.0
     - +0.87 / -0.27 / -0.48
     - 3.23 / 3.25
   * - ss_cold
     - bit180
     - -16.8 / -17.0
     - -1.56 / -1.91 / -1.33
     - 3.83 / 3.76
   * - ss_hot
     - bit180
     - -16.2 / -16.2
     - -1.28 / -1.70 / -1.15
     - 3.81 / 3.74
   * - ff_cold
     - bit180
     - -20.6 / -16.3
     - +3.50 / +1.48 / +0.41
     - 2.84 / 3.01
   * - ff_hot
     - bit180
     - -19.5 / -16.8
     - +3.59 / +1.53 / +0.41
     - 2.98 / 3.15
   * - tt
     - bit90
     - -19.3 / -6.6
     - -7.39 / -1.49 / +6.32
     - 3.67 / 3.47
   * - ss_cold
     - bit90
     - -17.5 / -6.5
     - -7.69 / -1.97 / +6.17
     - 4.36 / 3.99
   * - ss_hot
     - bit90
     - -16.5 / -6.2
     - -7.18 / -1.33 / +7.27
     - 4.32 / 4.11
   * - ff_cold
     - bit90
     - -21.1 / -7.2
     - -8.10 / -2.13 / +5.02
     - 3.28 / 3.03
   * - ff_hot
     - bit90
     - -21.0 / -6.9
     - -7.75 / -1.89 / +5.45
     - 3.42 / 3.22

bit180 meets its own targets at every corner: match under -16 dB, step
within 1.5 deg of 180 deg over the band at tt, and 0.02 dB between its
states' loss at tt. The aim of -20 dB at tt is missed by 1.5 dB, the price
of the macro's match. Its step moves by -1.6 deg to ss_cold and +1.8 deg to
ff_cold at 16.8 GHz, so Ron and the MIM corner still move it the same way,
but by less than rev A's. bit90 meets none of its targets. The cascade of
the four bits alone is 4.42 deg at tt, 7.87 at ss_cold, 7.26 at ss_hot,
5.02 at ff_cold and 4.61 at ff_hot, against 5.0 deg. At the slow corners
most of it is bit45's -6.6 deg, bit180's -1.9 deg and bit90's slope.

The macro on this core, rf bench with the nominal part (``signoff sim
signoff/meishift.toml rf --corner CORNER --samples 0``, commit ada14d1):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase RMS after trim (deg)
     - IL (dB)
     - Gain RMS (dB)
     - S11 (dB)
     - S22 (dB)
   * - tt
     - 4.24
     - 11.18
     - 0.82
     - -9.99
     - -10.52
   * - ss_cold
     - 8.12
     - 12.37
     - 0.76
     - -10.55
     - -10.90
   * - ss_hot
     - 7.55
     - 12.33
     - 0.73
     - -10.32
     - -11.00
   * - ff_cold
     - 5.38
     - 10.48
     - 0.90
     - -9.60
     - -10.10
   * - ff_hot
     - 4.66
     - 10.80
     - 0.89
     - -9.93
     - -10.33

With the six mismatch samples (the same command without ``--samples 0``,
at each corner) the trim gained 0.65 to 0.95 deg at tt, S11 was -9.37 dB at
worst (ff_cold), S22 -10.05 dB (ff_cold), gain RMS 0.90 dB (ff_hot), phase
RMS 8.26 deg at worst (ss_cold) and the loss 12.53 dB at worst (ss_cold).
The
function bench at tt (``signoff sim signoff/meishift.toml function --corner
tt``) gave 3.16 deg of phase error at worst (code 1100) against 11.25 deg,
and the compress bench at tt 0.74 deg of phase shift between -30 and 0 dBm
(state 0011) against 1 deg. The worst loss over the
band is now 13.18 dB at ss_cold, at 15.3 GHz, against 13.9 dB at 18.3 GHz
for rev A. Against rev A (CI run of 1c78a68) the phase at
ss_cold is 1.0 deg worse, the loss at ss_cold 0.4 dB higher and the worst
match 0.9 dB closer to its limit, while the phase at tt is 0.1 deg better.
The model chooses trims 100 and 101 at tt (the transistors' own table 011
and 101), so bit180's bank sits at its middle code and bit90's one code
above it. The model bench at tt gives 0.51 deg against the transistors
(``signoff sim signoff/meishift.toml model --corner tt``), with bit180 alone
at 0.07 deg and bit90 alone at 0.25 deg. The planted-capacitor test of the
trim (``tests/test_model.py``) now moves bit180's centre capacitor to 62
and 78 fF about its drawn 70 fF, and the transient decks drive the codes
100 and 101.

bit90 with a narrow high-pass pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bit90 is now drawn with a narrow high-pass pair, the best form found for it
(see Failures and fixes), because bits 45 and 22.5 now match -16 dB alone
and no longer add their reflection to bit90's at the output. The off
high-pass switch loads each common node through its comb in series with the
shunt inductor, so narrowing that pair removes most of the load that made
the low-pass state a long, high-Q ladder. The port inductors absorb what is
left. Each end capacitor is 3 fF, below TopMetal1's minimum width, so the
strap covers its top plate whole.

.. list-table::
   :header-rows: 1

   * - Element
     - Rev A
     - First drawing
     - Now
   * - xs_hpa, xs_hpb
     - 117.5 um, 47 fingers
     - 40 um, 16 fingers
     - 40 um, 16 fingers
   * - xs_lpa, xs_lpb
     - 122.5 um, 49 fingers
     - 97.5 um, 39 fingers
     - 90 um, 36 fingers
   * - xc_hpa, xc_hpb
     - 1.63 pF (32.91 um)
     - 1.63 pF (32.91 um)
     - 0.66 pF (21 um)
   * - xc_lpa, xc_lpb
     - 8.6 fF (2.34 um)
     - 3.0 fF (1.36 um)
     - 3.0 fF (1.36 um)
   * - l90_port, l90_hp, l90_lp
     - 409, 685, 413 pH
     - 509, 980, 575 pH
     - 499, 1225, 533 pH

The first drawing (commit 3ad8c86, inductors solved alone with ``python3 -m
meishift.alone build/extracted/meishift_core_merged.spice --bit bit90
--solve l90_port,l90_hp,l90_lp``) matched -13.3 dB at tt and -11.6 dB at
ss_hot alone. Its step erred by -1.23, +0.09 and +2.03 deg at tt and by
+2.54 deg at worst (ss_hot, 18.3 GHz), and its states lost 3.66 and 3.83 dB
at tt.

We then swept the sizes on the extracted core. Each point was drawn,
extracted and its three inductors solved alone as above, 24 points in all:
the high-pass capacitor from 16 to 32.91 um, the end capacitor from 1.14
to 2.0 um, the high-pass pair from 35 to 50 um and the low-pass pair from
80 to 105 um.

- The end capacitor moved no figure by more than 0.3 deg or 0.25 dB.
- A smaller high-pass capacitor flattens the step, because its own phase
  advance falls with frequency against the low-pass arm's rising delay.
  Below about 20 um the step moves more with the corners (-0.96 to
  +1.01 deg at 16.8 GHz with 18 um, and 45 and 85 um switches).
- A narrower low-pass pair or a wider high-pass pair improves the shifted
  state's match but parts the two states' loss (0.59 dB at tt with 50 and
  80 um) and steepens the step.

The pair of 40 and 90 um with 21 um capacitors was chosen. It matches
0.5 to 0.8 dB better than the first drawing at tt and at the ss corners and
as well at the ff corners, keeps the step
within 2.1 deg of 90 deg over the band at every corner, and keeps the two
states within 0.06 dB at tt. ``signoff run signoff/meishift_core.toml``
ends SIGNOFF PASS on it (DRC, LVS, extraction and the layout fault), with
a core area of 74,786 um2.

bit90 alone on the extracted core of commit 4bb7512 (``python3 -m
meishift.alone build/extracted/meishift_core_merged.spice``, both trims at
code 4), with match, step error and loss given as in the table above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Match (dB)
     - Step error (deg)
     - Loss (dB)
     - Cascade of the bits alone (deg)
   * - tt
     - -14.3 / -14.0
     - -1.01 / +0.39 / +1.55
     - 3.77 / 3.71
     - 1.64
   * - ss_cold
     - -15.0 / -12.5
     - -1.11 / -0.34 / +0.52
     - 4.44 / 4.49
     - 3.39
   * - ss_hot
     - -15.2 / -12.2
     - -1.05 / -0.21 / +0.68
     - 4.38 / 4.49
     - 3.04
   * - ff_cold
     - -14.1 / -15.7
     - -0.94 / +0.60 / +2.08
     - 3.39 / 3.22
     - 3.58
   * - ff_hot
     - -14.2 / -14.9
     - -0.75 / +0.66 / +1.94
     - 3.52 / 3.42
     - 3.27

bit90 still misses its own targets of -16 dB at every corner, -20 dB at
tt and 1.5 deg of step error at tt, by 3.8 dB at worst (ss_hot, shifted
state) and by 0.05 deg at 18.3 GHz. Against rev A's bit90 alone (-6.6 dB and
-7.39 / -1.49 / +6.32 deg at tt) the match gains 7.4 dB and the slope over
the band falls from 13.7 to 2.6 deg. Its step now moves at most 0.73 deg
from tt to any corner at 16.8 GHz. The loss of the worse state at 16.8 GHz
is 3.77 dB at tt against rev A's 3.67 dB.

The macro on this core, rf bench with the nominal part (``signoff sim
signoff/meishift.toml rf --corner CORNER --samples 0``, commit 4bb7512,
extracted layout, trims chosen on the model 011 and 011, on the
transistors 100 and 011):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase RMS after trim (deg)
     - Before trim (deg)
     - IL (dB)
     - Gain RMS (dB)
     - S11 (dB)
     - S22 (dB)
   * - tt
     - 2.22
     - 2.62
     - 10.65
     - 0.28
     - -13.69
     - -12.97
   * - ss_cold
     - 4.96
     - 4.26
     - 12.27
     - 0.29
     - -13.22
     - -11.55
   * - ss_hot
     - 4.51
     - 3.83
     - 12.23
     - 0.30
     - -13.15
     - -11.68
   * - ff_cold
     - 4.36
     - 4.53
     - 9.76
     - 0.33
     - -12.67
     - -13.83
   * - ff_hot
     - 3.96
     - 4.17
     - 10.10
     - 0.33
     - -12.91
     - -13.53

The first drawing gave 2.29, 4.96, 4.54, 3.68 and 3.31 deg after trim at
the five corners and S22 of -11.84 dB at worst (ss_cold, commit 3ad8c86,
the same command). The chosen sizes therefore cost the macro 0.65 to 0.68 deg
at the ff corners, while its worst corner is unchanged. The bit180 inductors
were not re-solved, because the macro's match keeps 2.5 dB of margin at
every corner. A joint re-solve of the bit180 and bit90 inductors against
the macro on the first drawing (``python3 -m meishift.centre ... --solve``
with all six) lowered the nodal RMS at ss_cold from 4.01 to 3.07 deg but
moved l180_hp by 21% and the macro's match at tt from -13.1 to -11.8 dB, so
it was not kept.

With the six mismatch samples at tt (``signoff sim signoff/meishift.toml rf
--corner tt -j 3``, commit 4bb7512) the phase RMS after trim was 2.14 to
2.25 deg, the trim gained 0.38 to 0.43 deg on every sample (trim_gain
-0.377 deg at worst), the loss 10.66 dB at worst, gain RMS 0.28 dB, S11
-13.65 dB and S22 -12.95 dB at worst. The model bench at tt (``signoff sim
signoff/meishift.toml model --corner tt``, same commit) gives 0.30 deg of
model against transistors, bit90 alone at 0.20 deg, and with the trims
held at 011 and 011 bit90 alone of the transistors at -14.13 dB, 1.60 deg
of step error at worst and 0.12 dB between its states' loss. The cascade of
the bits alone is 2.11 deg at tt in the macro's order.

The transient decks now drive the codes 011 and 011. At tt (``signoff sim
signoff/meishift.toml function --corner tt`` and ``compress``, commit
16a8c04) the phase error is 1.58 deg at worst (code 1100) against 11.25
deg, wake-up 98.7 ns with 25.6 ns of ready margin, and compression from
-30 to 0 dBm 0.51 deg (state 0011) against 1 deg. Wake-up is 28 ns shorter
than rev A's 126.4 ns at tt, with bit90's high-pass islands at 0.66 pF
against 1.63 pF. Which settling sets the new wake-up was not looked at.

Rev B bits together
-------------------

The bits solved alone above were put together in one core: bits 22.5 and 45
with their port inductors, bit180 with its narrower switches, and bit90 with
its narrow high-pass pair. bit45's port inductors were then moved to 302 and
397 pH (see Failures and fixes), which brings it to -16.5 dB alone at every
corner. The nominal part chooses 011 and 011 on the model at tt. Every figure
below is from ``bash .ci/run`` on a clean clone of commit cd14d93 (extracted
core, fingers merged, model bench at the trims of the nominal part held at
every corner), where both configurations end SIGNOFF PASS.

Each bit alone: the worse match of its two states over the band, its step
error at 15.3 / 16.8 / 18.3 GHz and the loss of its two states at 16.8 GHz.

.. list-table::
   :header-rows: 1

   * - Bit
     - Corner
     - Match (dB)
     - Step error (deg)
     - Loss (dB)
   * - bit22
     - tt
     - -16.73
     - +0.17 / +0.19 / +0.67
     - 1.33 / 1.65
   * - bit22
     - ss_cold
     - -16.71
     - -2.23 / -2.65 / -2.69
     - 1.58 / 1.56
   * - bit22
     - ff_cold
     - -17.23
     - +1.73 / +1.90 / +2.63
     - 1.15 / 1.67
   * - bit45
     - tt
     - -17.73
     - +0.99 / +0.12 / +0.93
     - 1.42 / 1.75
   * - bit45
     - ss_cold
     - -16.91
     - +0.10 / -0.76 / -0.13
     - 1.57 / 1.94
   * - bit45
     - ff_cold
     - -16.91
     - +1.29 / +0.25 / +1.13
     - 1.33 / 1.64
   * - bit90
     - tt
     - -14.13
     - -1.56 / -0.30 / +0.87
     - 3.84 / 3.72
   * - bit90
     - ss_cold
     - -12.48
     - -1.96 / -1.23 / -0.30
     - 4.46 / 4.50
   * - bit90
     - ff_cold
     - -14.10
     - -1.20 / +0.16 / +1.60
     - 3.50 / 3.24
   * - bit180
     - tt
     - -18.06
     - +0.49 / -0.64 / -0.78
     - 3.26 / 3.26
   * - bit180
     - ss_cold
     - -16.55
     - -2.07 / -2.38 / -1.69
     - 3.83 / 3.76
   * - bit180
     - ff_cold
     - -16.23
     - +3.26 / +1.23 / +0.21
     - 2.89 / 3.01

The hot corners lie within 0.4 deg of the cold ones, but for the match at
ss_hot, where bit180 reaches -15.94 dB, bit45 -16.54 dB and bit22 -16.55 dB,
and bit90 -12.29 dB. Over the 31 points of the band bit90's step at tt errs by 1.60 deg at
worst, just over its 1.5 deg target. bit45 now moves by less than 1 deg from tt to
ss. bits 22.5 and 180 still lose 2.2 to 2.7 deg at the slow corners, with
Ron and the MIM corner moving them the same way, and bit180 gains up to
3.3 deg at ff.

The cascade of the four bits alone, RMS over the 16 states at the worst
frequency (cascade_alone_rms_deg), is 2.02, 5.19, 4.73, 4.25 and 3.87 deg at
tt, ss_cold, ss_hot, ff_cold and ff_hot, against the budget of 5.0 deg. The
model bench prints it for every order of the four bits. In the drawn order
(22.5, 180, 90, 45) the worst corner gives 5.18 deg. The best orders were
180, 22.5, 45, 90 (4.33 deg at worst, 1.86 at tt) and 90, 22.5, 45, 180
(4.35 deg at worst), and the worst 45, 90, 22.5, 180 (6.40 deg). Bits 22.5
and 45 carry the DC blocks with them in these figures. The core was then
re-ordered (see Bit order).

The macro in the same run (rf bench, six samples a corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - Rev A (1c78a68)
     - Rev B first cut (cd14d93)
   * - RMS phase error after trim, worst
     - 7.34 deg (ss_cold)
     - 5.11 deg (ss_cold sample 4)
   * - RMS phase error after trim at tt
     - 4.40 deg
     - 2.14 deg
   * - Trim gain at tt (after minus before)
     - -0.83 to -1.00 deg
     - -0.38 to -0.42 deg
   * - Insertion loss, worst state, 16.8 GHz
     - 12.02 dB
     - 12.29 dB (ss_cold sample 5)
   * - Insertion loss, worst state over the band
     - 14.11 dB
     - 13.01 dB
   * - RMS gain error
     - 0.90 dB
     - 0.34 dB
   * - S11, S22
     - -10.28, -10.51 dB
     - -12.64, -11.79 dB
   * - Edge excess of the RMS phase error at tt
     - 2.13 deg
     - 1.08 deg
   * - Model against transistors
     - 0.42 deg
     - 0.51 deg (ff_cold)
   * - Whole macro, phase of each applied code
     - 7.81 deg (ss_cold)
     - 6.21 deg (ss_cold), 1.80 deg at tt
   * - Phase shift from -30 to 0 dBm
     - 0.94 deg
     - 0.91 deg (ss_cold)

The loss at the slow corners is 12.25 dB for the nominal part, above the
10.8 dB allocated to rev B, because bit90's narrow pair loses 4.5 dB at ss
and bit180 3.8 dB. The trims chosen at tt make the slow corners about
0.5 deg worse than no trim, as the held codes follow the tt part.

Bit order
---------

The core now runs, from rf_in: the input DC block, bit180, bit22, bit45,
bit90 and the output DC block. The order was chosen from the cascade of the
bits alone, with the nominal part's trims held, which the model bench prints
for all 24 orders. The table gives it at the five corners from ``signoff sim
signoff/meishift.toml model --corner CORNER`` on commit a0bf071 (extracted
layout of the old order, trims 011 and 011), which reproduces the
clean-clone run of cd14d93 at every corner. The last column is the worst
corner of the same order in the model runs of the re-ordered core (commit
16aa11e). Orders run from rf_in to rf_out, and in both runs the DC blocks
travel with the bits that carry them (bits 22.5 and 45 in the first, bits
180 and 90 in the second).

.. list-table::
   :header-rows: 1

   * - Order
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Worst
     - Worst, re-ordered core
   * - 180, 22.5, 45, 90
     - 1.86
     - 4.33
     - 3.93
     - 4.29
     - 3.94
     - 4.33
     - 4.54
   * - 90, 22.5, 45, 180
     - 2.13
     - 4.01
     - 3.61
     - 4.35
     - 4.09
     - 4.35
     - 4.19
   * - 180, 45, 22.5, 90
     - 2.40
     - 4.10
     - 3.68
     - 4.40
     - 3.97
     - 4.40
     - 3.46
   * - 90, 180, 22.5, 45
     - 2.16
     - 4.41
     - 3.95
     - 4.25
     - 3.98
     - 4.41
     - 4.37
   * - 45, 22.5, 180, 90
     - 2.14
     - 4.58
     - 4.13
     - 4.17
     - 3.83
     - 4.58
     - 6.03
   * - 90, 45, 22.5, 180
     - 1.64
     - 4.62
     - 4.21
     - 3.79
     - 3.42
     - 4.62
     - 4.55
   * - 180, 90, 45, 22.5
     - 3.18
     - 3.36
     - 2.88
     - 4.69
     - 4.39
     - 4.69
     - 3.90
   * - 45, 22.5, 90, 180
     - 3.32
     - 4.16
     - 3.69
     - 4.91
     - 4.39
     - 4.91
     - 5.28
   * - 22.5, 90, 180, 45
     - 2.75
     - 4.47
     - 4.02
     - 4.99
     - 4.66
     - 4.99
     - 5.44
   * - 22.5, 45, 90, 180
     - 3.01
     - 3.30
     - 2.85
     - 5.05
     - 4.76
     - 5.05
     - 4.75
   * - 45, 90, 180, 22.5
     - 2.03
     - 5.09
     - 4.65
     - 4.75
     - 4.36
     - 5.09
     - 4.83
   * - 22.5, 180, 90, 45
     - 2.02
     - 5.18
     - 4.73
     - 4.25
     - 3.87
     - 5.18
     - 6.08
   * - 90, 180, 45, 22.5
     - 2.65
     - 3.20
     - 2.77
     - 5.21
     - 4.92
     - 5.21
     - 4.27
   * - 45, 180, 90, 22.5
     - 3.30
     - 4.20
     - 3.75
     - 5.30
     - 4.95
     - 5.30
     - 4.79
   * - 180, 90, 22.5, 45
     - 3.79
     - 4.10
     - 3.64
     - 5.39
     - 4.91
     - 5.39
     - 4.86
   * - 90, 45, 180, 22.5
     - 1.66
     - 5.54
     - 5.18
     - 3.63
     - 3.24
     - 5.54
     - 5.34
   * - 22.5, 45, 180, 90
     - 3.02
     - 2.99
     - 2.58
     - 5.57
     - 5.28
     - 5.57
     - 4.44
   * - 22.5, 90, 45, 180
     - 1.74
     - 5.57
     - 5.11
     - 3.39
     - 3.08
     - 5.57
     - 5.10
   * - 45, 180, 22.5, 90
     - 1.52
     - 5.62
     - 5.28
     - 3.65
     - 3.30
     - 5.62
     - 4.39
   * - 90, 22.5, 180, 45
     - 1.58
     - 5.68
     - 5.31
     - 3.41
     - 3.03
     - 5.68
     - 6.82
   * - 22.5, 180, 45, 90
     - 1.86
     - 5.77
     - 5.44
     - 3.65
     - 3.23
     - 5.77
     - 5.77
   * - 180, 45, 90, 22.5
     - 1.96
     - 5.83
     - 5.40
     - 3.62
     - 3.27
     - 5.83
     - 5.77
   * - 180, 22.5, 90, 45
     - 2.11
     - 6.30
     - 5.90
     - 3.25
     - 2.86
     - 6.30
     - 5.02
   * - 45, 90, 22.5, 180
     - 2.25
     - 6.40
     - 6.04
     - 3.45
     - 3.00
     - 6.40
     - 7.35

The drawn order (22.5, 180, 90, 45) gave 5.18 deg at ss_cold against the
budget of 5.0 deg at every corner. 180, 22.5, 45, 90 has the best worst
corner of the 24 (4.33 deg), and it was drawn. The next two, 90, 22.5, 45,
180 and 180, 45, 22.5, 90, are within 0.07 deg of it. The two-path and
resonant bits no longer alternate, as section 6 of the Ku-band paper
advises, but the tees sit together in the middle, between the two bits with
an SPDT at each end. The second run ranks the orders on bits whose
inductors were solved for this order's ports, so it only shows that the
chosen one stays under the budget.

Drawing
~~~~~~~

Each DC block stays at its side edge with its top plate on rf_in or
rf_out. Its bottom plate is bridged on Metal5 to its own island pin, n_in or
n_out, 4.4 um beside it on the top edge, which carries the 2.6 kohm feed of
that island, and the two-path bit's port inductor runs from that pin to the
bit's common node outside the core. The tees have a pin at each port
(b22_a, b22_b, b45_a and b45_b) and no feed of their own. The RF path from
bit180's cb to bit90's ca is one island, joined by the inductors outside,
and is fed through 10 kohm at the n1 pin, which sits with the vss pin
between bit180 and bit22. The core is 427.5 by 182 um, 16.6 um wider than
the old order, and passes ``signoff run signoff/meishift_core.toml`` (DRC,
LVS, extraction, the core's loss row and the fault ``hpm_stub_open``). The
new stubs of n_in and n_out are 0.28 ohm and 2.2 pH each in the track
report, entered as 0.3 ohm and 3 pH.

We also tried the DC block between the port inductor and the common node,
as at the tees' ports before. On the nodal figures (``centre.sweeps`` on
the core sets of the five corners, the bits' inductors re-solved alone) it
left bit180 at -13.3 dB and bit90 at -9.1 dB alone at worst and the
macro's S22 at -8.7 dB (ss_hot), against -15.1, -10.1 and -9.1 dB with the
block at the port, so it was not drawn.

Inductors
~~~~~~~~~

Every bit alone moved, because the DC block, its island pin and their
capacitance left the tees' outer ports for the two-path bits' (see
Failures and fixes). Each bit's inductors were solved again alone on the
extraction of commit e2cc513 with meishift.alone's search (``python3 -m
meishift.alone build/extracted/meishift_core_merged.spice --bit BIT --solve
NAMES``, the core sets of the five corners computed once for the four
bits): bit180 with its three inductors, and each tee with its four and
``--balance-weight 200``, which holds its two states' loss at tt within
0.33 dB. bit90 cannot reach -16 dB alone (signoff/pending), and at the
output its own match is the macro's S22, so after its solve alone its three
inductors were solved for the macro's output match with its step at tt held
within 2 deg (``--bit bit90 --solve l90_port,l90_hp,l90_lp
--output-match``, Nelder-Mead, 120 evaluations, nominal trims).

.. list-table::
   :header-rows: 1

   * - Inductor (pH)
     - Old order
     - Re-ordered
   * - l180_port, l180_hp, l180_lp
     - 300, 429, 517
     - 403, 456, 553
   * - l22_pa, l22_pb, l22_1, l22_2
     - 183, 142, 99, 2887
     - 107, 104, 79, 2556
   * - l45_pa, l45_pb, l45_1, l45_2
     - 302, 397, 212, 2322
     - 275, 267, 209, 2510
   * - l90_port, l90_hp, l90_lp
     - 499, 1225, 533
     - 588, 1302, 567

Each bit alone, from the model bench at each corner (worst match of both
states and ports over the band, worst step error over the band, loss
balance at 16.8 GHz; trims of the nominal part held), old order (a0bf071)
against the re-ordered core (16aa11e):

.. list-table::
   :header-rows: 1

   * - Bit
     - Corner
     - Match (dB)
     - Step error (deg)
     - Balance (dB)
   * - bit180
     - tt
     - -18.06 / -17.09
     - 0.83 / 0.34
     - 0.01 / 0.04
   * -
     - ss_cold
     - -16.55 / -16.44
     - 2.40 / 1.77
     - 0.07 / 0.14
   * -
     - ss_hot
     - -15.94 / -16.21
     - 2.17 / 1.53
     - 0.08 / 0.14
   * -
     - ff_cold
     - -16.23 / -15.08
     - 3.26 / 2.53
     - 0.12 / 0.09
   * -
     - ff_hot
     - -16.75 / -15.52
     - 3.32 / 2.63
     - 0.12 / 0.09
   * - bit22
     - tt
     - -16.73 / -16.69
     - 0.67 / 1.29
     - 0.32 / 0.33
   * -
     - ss_cold
     - -16.71 / -16.15
     - 2.70 / 4.15
     - 0.02 / 0.03
   * -
     - ss_hot
     - -16.55 / -16.29
     - 2.55 / 4.02
     - 0.02 / 0.03
   * -
     - ff_cold
     - -17.23 / -17.14
     - 2.63 / 1.14
     - 0.52 / 0.57
   * -
     - ff_hot
     - -17.14 / -16.84
     - 1.70 / 0.54
     - 0.47 / 0.51
   * - bit45
     - tt
     - -17.73 / -17.18
     - 0.99 / 1.30
     - 0.33 / 0.32
   * -
     - ss_cold
     - -16.91 / -16.48
     - 0.76 / 1.58
     - 0.37 / 0.38
   * -
     - ss_hot
     - -16.54 / -16.88
     - 0.65 / 1.45
     - 0.36 / 0.38
   * -
     - ff_cold
     - -16.91 / -16.16
     - 1.29 / 1.28
     - 0.31 / 0.27
   * -
     - ff_hot
     - -17.27 / -16.57
     - 1.30 / 1.23
     - 0.33 / 0.30
   * - bit90
     - tt
     - -14.13 / -12.02
     - 1.60 / 1.31
     - 0.12 / 0.20
   * -
     - ss_cold
     - -12.48 / -10.70
     - 2.04 / 1.37
     - 0.04 / 0.06
   * -
     - ss_hot
     - -12.29 / -10.84
     - 1.92 / 1.21
     - 0.09 / 0.00
   * -
     - ff_cold
     - -14.10 / -11.78
     - 1.60 / 2.23
     - 0.26 / 0.31
   * -
     - ff_hot
     - -14.30 / -11.91
     - 1.41 / 1.99
     - 0.18 / 0.25

Every row of the bits alone is met at tt. bit22 now moves further from tt
to the slow corners (-3.61 deg at 16.8 GHz and -4.15 deg at 18.3 GHz at
ss_cold, against -2.65 and -2.69 deg), and bit45 by up to 1.58 deg. bit180
matches better at ss_hot (-16.21 dB) and worse at ff (-15.08 dB at
ff_cold), and bit90 1.8 dB worse at ss_cold (-10.70 dB), with the DC block
at its port.

Macro
~~~~~

The nominal part now chooses trims 100 and 011 on the model at tt (011 and
011 before), so ``benches/function.sp`` and ``benches/compress.sp`` drive
those codes. The macro on the extracted core, nominal part (``signoff sim
signoff/meishift.toml rf --corner CORNER --samples 0``), on commit a0bf071
(old order) and 16aa11e (re-ordered):

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS after trim (deg)
     - Before trim (deg)
     - Loss, worst state (dB)
     - Gain error (dB)
     - S11 (dB)
     - S22 (dB)
   * - tt
     - 2.13 / 1.94
     - 2.53 / 2.28
     - 10.64 / 10.25
     - 0.28 / 0.21
     - -13.65 / -13.16
     - -13.31 / -10.31
   * - ss_cold
     - 5.00 / 4.55
     - 4.30 / 4.21
     - 12.25 / 11.77
     - 0.29 / 0.24
     - -13.19 / -12.92
     - -11.84 / -10.05
   * - ss_hot
     - 4.55 / 4.20
     - 3.87 / 3.88
     - 12.21 / 11.73
     - 0.29 / 0.24
     - -13.12 / -12.83
     - -11.98 / -10.22
   * - ff_cold
     - 4.34 / 2.83
     - 4.52 / 3.06
     - 9.76 / 9.56
     - 0.33 / 0.28
     - -12.66 / -13.34
     - -14.06 / -10.02
   * - ff_hot
     - 3.95 / 2.44
     - 4.16 / 2.71
     - 10.10 / 9.86
     - 0.33 / 0.26
     - -12.89 / -13.42
     - -13.89 / -10.15

The RMS phase error after trim falls at every corner, by 0.2 to 1.5 deg,
the worst loss by 0.5 dB and the worst gain error by 0.05 dB, while S22
rises by 1.8 to 4.0 dB, to -10.02 dB at ff_cold, because bit90 now sits at
rf_out. The cascade of the bits alone (cascade_alone_rms_deg) is 1.81,
4.54, 4.18, 2.69 and 2.30 deg at tt, ss_cold, ss_hot, ff_cold and ff_hot
(2.02, 5.18, 4.73, 4.25 and 3.87 deg in the old order), under the budget of
5.0 deg at every corner.

With the six mismatch samples at tt (``signoff sim signoff/meishift.toml rf
--corner tt -j 2``, commit 16aa11e) the RMS phase error after trim is 1.89
to 2.06 deg, the trim gains 0.31 to 0.39 deg on every sample (trim_gain
-0.308 deg at worst), the loss is 10.26 dB at worst, the gain error
0.21 dB, S11 -13.12 dB and S22 -10.26 dB at worst. The model bench at tt
gives 0.24 deg of model against transistors, and each bit's own model
against its transistors 0.09 to 0.25 deg. With six samples at ss_cold and
ff_cold (``-j 2``, same commit) the RMS phase error after trim is 4.67 and
3.00 deg at worst, and S22 -9.98 dB at worst at both corners. The other
corners were run for the nominal part only.

The function bench at tt (``signoff sim signoff/meishift.toml function
--corner tt``, same commit, trims 100 and 011) gives 0.90 deg of phase
error at worst (code 1111) against 11.25 deg (1.80 deg at tt in the
clean-clone run of cd14d93),
wake-up in 98.9 ns, 25.1 ns of ready margin, 22.8 uA in Active and
0.025 uA in power-down. The compress bench at tt gives 0.30 deg from -30 to
0 dBm (state 0011) against 1 deg. Both simulate the whole path with the
extracted core. Because the island fed at n1 now holds both tees, the
function bench was also run at ss_cold and ss_hot (same command and commit):
wake-up in 100.4 and 100.9 ns, ready margin 21.4 and 21.1 ns, and 6.39 and
5.63 deg of phase error at worst (code 1111), against 100.2 ns, 21.2 ns
(ss_hot) and 6.21 deg (ss_cold) in the clean-clone run of cd14d93. The
compress bench was run at tt only.

Both circuit faults were run on patched copies of commit 16aa11e with
``signoff sim signoff/meishift.toml rf --samples 0``. port_inductor_slip
(bit90's port inductors at 58.8 pH) takes S22 to -3.09 dB at tt.
lead_cap_slip takes S11 to -8.69 dB at ss_cold and -8.54 dB at ss_hot, but
leaves it at -9.27, -9.77 and -9.62 dB at tt, ff_cold and ff_hot. It takes
S22 to -6.1 to -6.7 dB at every corner, so the fault's row could move from
s11 to s22.


Merged core and the tees swapped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The re-order and the switch collectors (Switch collectors off the active
area) were drawn on separate copies of commit a0bf071, each with its own
inductor solve. Merged (commit ab828de), the core passes DRC and LVS
(``signoff run signoff/meishift_core.toml``), and is 443 by 182 um. The
inductors of each bit were then solved again alone on the merged extraction
with the searches of ``meishift.alone``: the tees with their loss balance
weighted (``--balance-weight 200``), bit180 alone, and bit90 for the macro's
output match (``--output-match``). The tee track rows follow the new track
report. The values are in ``cir/meishift_rf.sp``.

With those values the order 180, 22.5, 45, 90 missed the cascade budget by a
little. The model bench (``signoff sim signoff/meishift.toml model --corner
CORNER`` on the merged core, trims 100 and 011) gave 1.86, 5.02 and 3.25 deg
at tt, ss_cold and ff_cold, because bit22 alone now loses 3.5 deg at ss_cold
and sits next to bit180, which loses 1.6 deg. In the same runs 180, 45,
22.5, 90 gave 1.78, 3.98 and 3.60 deg. Only the two tees change places for
it, so they were swapped (commit 8dab0d4). The 24 orders on the swapped core
(same command at the five corners, trims 011 and 011) rank as follows, the
first five and the order drawn before the swap:

.. list-table::
   :header-rows: 1

   * - Order
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 22.5, 45, 180, 90
     - 1.59
     - 3.79
     - 3.41
     - 3.42
     - 3.16
   * - 180, 45, 22.5, 90 (drawn)
     - 1.71
     - 4.18
     - 3.80
     - 3.54
     - 2.78
   * - 90, 180, 45, 22.5
     - 2.89
     - 3.60
     - 3.17
     - 4.47
     - 3.90
   * - 90, 22.5, 45, 180
     - 2.29
     - 4.52
     - 4.15
     - 4.20
     - 3.37
   * - 180, 90, 45, 22.5
     - 2.28
     - 5.02
     - 4.56
     - 3.93
     - 3.26
   * - 180, 22.5, 45, 90
     - 1.98
     - 5.32
     - 4.95
     - 3.17
     - 2.59

22.5, 45, 180, 90 would gain another 0.4 deg at the slow corners, but it
moves bit180 off the input DC block and needs the floorplan again. The
cascade of the bits alone in the drawn order is now a row of
signoff/meishift.toml (cascade_alone, at most 5.0 deg at every corner).

Each bit alone on the swapped core, at the trims of the nominal part (model
bench, same runs). The step error is at 15.3 / 16.8 / 18.3 GHz and the loss
is that of the reference and the shifted state at 16.8 GHz.

.. list-table::
   :header-rows: 1

   * - Bit
     - Corner
     - Match (dB)
     - Step error (deg)
     - Loss (dB)
   * - bit180
     - tt
     - -17.02
     - -0.23 / -0.64 / -0.34
     - 3.53 / 3.41
   * - bit180
     - ss_cold
     - -16.31
     - -2.34 / -2.00 / -0.81
     - 4.01 / 3.83
   * - bit180
     - ss_hot
     - -16.01
     - -2.07 / -1.79 / -0.63
     - 3.99 / 3.81
   * - bit180
     - ff_cold
     - -15.06
     - +2.02 / +0.78 / +0.20
     - 3.22 / 3.22
   * - bit180
     - ff_hot
     - -15.52
     - +2.09 / +0.80 / +0.17
     - 3.33 / 3.34
   * - bit45
     - tt
     - -18.14
     - -0.59 / -0.32 / +1.29
     - 1.14 / 1.45
   * - bit45
     - ss_cold
     - -17.30
     - -1.46 / -1.16 / +0.33
     - 1.31 / 1.68
   * - bit45
     - ss_hot
     - -17.73
     - -1.34 / -1.03 / +0.44
     - 1.30 / 1.67
   * - bit45
     - ff_cold
     - -17.71
     - -0.36 / -0.24 / +1.38
     - 1.05 / 1.32
   * - bit45
     - ff_hot
     - -17.85
     - -0.37 / -0.28 / +1.29
     - 1.08 / 1.38
   * - bit22
     - tt
     - -16.97
     - -0.39 / -0.87 / -0.74
     - 1.02 / 1.35
   * - bit22
     - ss_cold
     - -16.38
     - -2.61 / -3.47 / -3.82
     - 1.27 / 1.24
   * - bit22
     - ss_hot
     - -16.51
     - -2.50 / -3.35 / -3.68
     - 1.27 / 1.24
   * - bit22
     - ff_cold
     - -17.50
     - +1.14 / +0.77 / +1.13
     - 0.84 / 1.39
   * - bit22
     - ff_hot
     - -17.19
     - +0.50 / +0.03 / +0.28
     - 0.88 / 1.39
   * - bit90
     - tt
     - -12.06
     - -1.22 / +0.29 / +1.28
     - 3.99 / 4.09
   * - bit90
     - ss_cold
     - -10.81
     - -2.32 / -1.31 / -0.17
     - 4.54 / 4.85
   * - bit90
     - ss_hot
     - -10.93
     - -2.16 / -1.18 / +0.13
     - 4.49 / 4.86
   * - bit90
     - ff_cold
     - -11.85
     - -0.72 / +1.29 / +2.23
     - 3.66 / 3.61
   * - bit90
     - ff_hot
     - -12.02
     - -0.69 / +1.07 / +1.97
     - 3.78 / 3.82

bit45 now moves by at most 1.0 deg from tt at any corner, and bit90 by
1.6 deg. bit22 loses 2.6 deg at the slow corners and bit180 1.4 deg, with
Ron and the MIM corner moving them the same way, and at ff bit180 gains
1.4 deg and bit22 1.6 deg. bits 22.5 and 45 meet -16 dB alone at every
corner. bit180 misses it at ss_hot, ff_cold and ff_hot (-15.06 dB at
worst), and bit90, solved for the macro's output match, stays at -10.8 to
-12.1 dB. Both stay on signoff/pending.

The macro on the swapped core (``signoff sim signoff/meishift.toml rf
--corner CORNER --samples 0``, commit 8dab0d4, nominal part):

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS after trim (deg)
     - Edge excess (deg)
     - Loss, worst state (dB)
     - S11 (dB)
     - S22 (dB)
   * - tt
     - 1.76
     - 0.86
     - 10.42
     - -12.39
     - -10.92
   * - ss_cold
     - 4.24
     - 0.34
     - 11.81
     - -12.50
     - -10.58
   * - ss_hot
     - 3.85
     - 0.31
     - 11.82
     - -12.31
     - -10.67
   * - ff_cold
     - 3.66
     - 1.05
     - 9.50
     - -12.26
     - -10.70
   * - ff_hot
     - 2.87
     - 0.73
     - 9.89
     - -12.24
     - -10.83

With the six mismatch samples at tt (``-j 3``, same commit) the RMS phase
error after trim is 1.59 to 1.74 deg, the trim gains 0.47 to 0.75 deg on
every sample, and the edge excess is 0.52 to 0.86 deg, so the band centre
at tt is now within 1 deg. It is a row of signoff/meishift.toml
(band_centre). The samples choose trim180 010 or 011 and trim90 011. The
worst loss at the slow corners is 11.8 dB, 0.4 dB lower than on a0bf071
but still 1.0 dB over the 10.8 dB allocation (il_allocation on
signoff/pending). S22 is now -10.6 dB at worst, short of the -12 dB aimed
at for rev B, because bit90 at rf_out matches -10.8 dB alone at ss.

lead_cap_slip on a patched copy of commit 8dab0d4 (``signoff sim
signoff/meishift.toml rf --samples 0``) takes S11 to -7.37 dB at tt and
-7.44 dB at ff_cold, and S22 to -6.65 and -7.04 dB, so its row stays s11.

Bit models
----------

Each bit is a Verilog-A module in ``model/``, compiled by OpenVAF into
``build/model`` by ``make model``. A module holds the bit's inductors with
their leads and the Q of 12, its series tracks, its cap_cmim capacitors and
island feeds, and each switch as Ron when on or Coff when off between drain
and source, a junction capacitance from each terminal to vss and a
capacitance from each terminal to the switch's gate, all in both states. The
gate is a port of the module, held at vss through its 80-square rppd feed, so
that the wiring capacitance on the gate net reaches the channel as it does in
the core. Sizes are read from the SPICE netlists (``cir/*.sp`` and
``cir/meishift_rf.sp``) every time the model runs, so the model and the
schematic cannot drift apart silently.

At each corner the model takes its device figures from three small runs:

- bit180's low-pass switch as drawn, every one of its 58 fingers copied from
  the extracted netlist with its gate feed, as a three-port (drain, source,
  gate) in both states;
- two cap_cmim of 10 and 30 um, which separate the area and edge
  capacitance;
- one rppd of 40 squares.

The wiring capacitance of the drawn core is read from the extracted netlist
and reduced onto the model's nodes. Resistor bodies, which float at the band,
are eliminated from the capacitance matrix, and the control lines, vdd and
the mid-bias merge into vss.

At tt the drawn switch gives Ron times width of 1.26 mohm m (8.7 ohm on
145 um), 0.22 fF/um of junction at each terminal when on and 0.20 fF/um when
off, 0.72 and 0.47 fF/um from each terminal to the gate, and only 0.02 fF/um
of direct drain-source capacitance when off. The schematic device gives the
same Ron and junctions within 10%.

The model bench (``benches/model_check.py``, bench ``model``) runs the 16
states of the model and of the extracted transistors at the nominal part's
trim codes. Its row is the RMS over states 1 to 15 and the band of model
phase minus transistor phase, each state against its own state 0.
``signoff sim signoff/meishift.toml model --corner tt,ss_cold,ff_hot``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model against transistors
     - Model RMS
     - Transistor RMS
     - Each bit alone
   * - tt
     - 0.33 deg
     - 4.54 deg
     - 4.34 deg
     - 0.06 to 0.42 deg
   * - ss_cold
     - 0.28 deg
     - 7.45 deg
     - 7.13 deg
     - 0.06 to 0.38 deg
   * - ff_hot
     - 0.39 deg
     - 5.31 deg
     - 5.22 deg
     - 0.06 to 0.46 deg

bit90 alone is the worst bit at every corner (0.34 to 0.46 deg), and its
error is flat across the band.

Trim on the model
-----------------

The trim codes of each part are chosen at tt and 27 C on the model. The rf
bench simulates the sample's own core at tt as a 23-port (one deck of 11
control settings, about 25 s on the extracted core) and takes each bit alone
from it, with the bit's own inductors and tracks around
its pins and every other pin shorted. Four scales of each bit model
(high-pass capacitors, low-pass and shunt capacitors, Ron, and the switch
capacitances) are then fitted to that bit alone by Gauss-Newton on the S21
phase in both states, with S21 magnitude at 0.2 dB a degree and the
reflections at 0.05 a degree, and a prior of 10% on each scale. The joint
search over both banks (64 pairs, 16 states, 15.3 to 18.3 GHz) runs on the
fitted model, and its objective is the row's own figure. The codes are then
held at every corner.

For the record, the bench also builds the transistors' own table from the
same core by nodal analysis and prints the codes it would choose and the
cost of the model's choice on the transistors (trim_choice_cost_deg). On the
nominal part at tt the model chooses 011 and 010 and the transistors' table
010 and 010, and the model's choice costs 0.03 deg (4.34 against 4.31 deg,
``signoff sim signoff/meishift.toml rf --corner tt``).

A planted deviation of bit180's centre capacitor in a copy of the extracted
core (``tests/test_model.py``) moves the codes chosen on the model as
follows:

.. list-table::
   :header-rows: 1

   * - Centre capacitor
     - Chosen on the model
     - Transistors' own table
   * - 86 fF
     - 101 010
     - 100 010
   * - 96 fF (drawn)
     - 011 010
     - 010 010
   * - 107 fF
     - 001 010
     - 001 010

A single capacitor scale for each bit did not see this deviation, because it
also scales the 245 fF high-pass capacitors, and the fit put the change into
the switch scales. The high-pass and low-pass capacitors now have a scale
each.

``make trim-map`` (``build/records/trim_map.txt``, ``doc/trim_map.png``)
holds the nominal part's codes from tt and searches every pair on the model
at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - At the tt codes (011 010)
     - Least, at its codes
     - At 100 100
   * - tt
     - 4.51 deg
     - 4.51 deg (011 010)
     - 5.43 deg
   * - ss_cold
     - 7.57 deg
     - 5.39 deg (111 101)
     - 5.98 deg
   * - ss_hot
     - 6.89 deg
     - 5.16 deg (111 011)
     - 5.40 deg
   * - ff_cold
     - 5.41 deg
     - 4.97 deg (000 010)
     - 5.62 deg
   * - ff_hot
     - 4.97 deg
     - 4.70 deg (000 010)
     - 5.27 deg

Holding the tt codes costs up to 2.2 deg at the slow corners, where the
capacitors are 10% larger, and at ss_cold and ss_hot the held codes are
worse than 100 and 100. The specification holds the codes fixed, so this is
the price of a one-time trim at typical.

``make trim-stats`` ran the rf bench on the nominal part and 30 fixed-seed
samples at tt (``build/records/trim_stats.txt``). The model chose 011 and 010
for all 31. The transistors' own table would have chosen 010 and 010 for 24
of them and 011 and 010 for 7, and the model's choice cost 0.029 deg on
average and 0.067 deg at worst. The RMS phase error after trim was 4.40 deg
on average and 4.45 deg at worst. Mismatch moves each bit by far less than a
trim step, so every part gets the typical part's codes, as the plan
expected.

``make wideband`` (``build/records/wideband.txt``,
``doc/model_wideband.png``) runs the model of the nominal part with its tt
codes from 14 to 20 GHz:

.. list-table::
   :header-rows: 1

   * - GHz
     - 14.0
     - 15.2
     - 16.4
     - 17.0
     - 18.2
     - 18.8
     - 20.0
   * - RMS phase error, tt (deg)
     - 8.16
     - 4.64
     - 2.73
     - 2.53
     - 4.15
     - 8.78
     - 20.70
   * - RMS phase error, ss_cold (deg)
     - 7.17
     - 7.62
     - 6.81
     - 6.66
     - 4.55
     - 6.80
     - 18.48
   * - Worst-state loss, tt (dB)
     - 14.92
     - 12.03
     - 11.18
     - 11.13
     - 12.75
     - 13.71
     - 15.92

Past 18.3 GHz the 180 and 90 degree bits leave their flat region quickly,
so the usable band ends near 18.5 GHz at tt.


Trim span
~~~~~~~~~

Each bank must reach at least two of its own steps either way of the code
that nulls its bit's error at tt, so that the trim can follow mismatch and
the tt residue both ways. The model bench takes the bank's bit alone from
the tt core at each of the eight codes, the other bank held at the nominal
part's code, and prints its step error at 16.8 GHz. ``measure.trim_span_steps``
checks that the bank moves the step one way at every code and returns the
nearer of the two reaches from zero error to the bank's ends, in mean steps
of the bank (a seventh of its whole range). Rows trim180_span and
trim90_span hold it at two steps or more.

On the swapped core (``signoff sim signoff/meishift.toml model --corner tt``,
commit 8dab0d4, extracted layout):

.. list-table::
   :header-rows: 1

   * - Bank
     - Step error at codes 0 to 7 (deg)
     - Mean step (deg)
     - Span either way (steps)
   * - trim180 (bit180)
     - -3.39 -2.34 -1.63 -0.64 -0.27 +0.66 +1.33 +2.19
     - 0.80
     - 2.75
   * - trim90 (bit90)
     - -4.79 -2.79 -1.45 +0.29 +0.99 +2.57 +3.70 +5.07
     - 1.41
     - 3.40

The steps are not equal, because each code's weight is a binary capacitor
whose switch adds its own off capacitance, but every code moves the step
the same way. The nominal part chooses 011 and 011 on the model, next to
the middle of each bank.

Mismatch record
---------------

``make mismatch`` runs the rf bench on 30 fixed-seed samples at tt and at
ss_hot on the extracted core, each with its own trim search at tt, and
``benches/run_summary.py`` summarises them. The figures below were recorded
while the search still ran on the transistors' own table, before the model
existed, and have not been run again with the codes chosen on the model.
They also come from the netlist of one device a finger, whose mismatch
draws differ from those of the merged netlist that the sign-off now uses
(see Merged switch fingers).
``make trim-stats`` holds the model's choice against that table at tt (see
Trim on the model). Worst is the largest value, with
the sample that gave it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Worst (sample)
   * - tt
     - phase_rms_deg
     - 4.355
     - 0.021
     - 4.399 (21)
   * - tt
     - phase_rms_untrimmed_deg
     - 5.266
     - 0.028
     - 5.335 (10)
   * - tt
     - trim_delta_deg
     - -0.911
     - 0.030
     - -0.847 (18)
   * - tt
     - il_worst_db
     - 11.090
     - 0.014
     - 11.118 (3)
   * - tt
     - gain_rms_db
     - 0.796
     - 0.010
     - 0.807 (24)
   * - tt
     - s11_worst_db, s22_worst_db
     - -10.639, -11.463
     - 0.014, 0.038
     - -10.620 (8), -11.385 (6)
   * - ss_hot
     - phase_rms_deg
     - 6.586
     - 0.117
     - 6.709 (16)
   * - ss_hot
     - phase_rms_untrimmed_deg
     - 5.510
     - 0.048
     - 5.595 (18)
   * - ss_hot
     - trim_delta_deg
     - 1.076
     - 0.129
     - 1.197 (25)
   * - ss_hot
     - il_worst_db
     - 11.986
     - 0.016
     - 12.017 (3)
   * - ss_hot
     - gain_rms_db
     - 0.676
     - 0.011
     - 0.689 (24)
   * - ss_hot
     - s11_worst_db, s22_worst_db
     - -10.627, -12.162
     - 0.041, 0.038
     - -10.546 (29), -12.073 (21)

Every sample meets the specification's limits. The search chose trim90 code
010 on every sample and trim180 010 or 011. Mismatch moves the figures very
little: the trim mostly removes the typical offset, as the review expected.
At ss_hot the codes chosen at tt cost about 1.1 deg against no trim, because
the capacitor corner moves the bits' flat regions, and the specification
holds the tt codes at every corner. The target exits non-zero because
``signoff sim`` holds every row at the corner it runs, so the tt-only rows
(phase_rms_tt and trim_gain) read as missed at ss_hot. ``signoff run`` holds
them at tt only. The run took 35 minutes on 8 cores, with other runs beside
it.

Crossed corners
---------------

``make crossed`` runs the short benches once, outside CI, at six corners that
the sign-off corners never pair, configured in ``crossed/crossed.toml``:
ss_bcs_cold and ss_bcs_hot (ss, 1.14 V, bcs passives, -40 and 85 C),
ff_wcs_cold and ff_wcs_hot (ff, 1.26 V, wcs passives), ff_1v14_hot (ff,
1.14 V, 85 C, bcs) and ss_1v26_cold (ss, 1.26 V, -40 C, wcs). ss and ff with
the other passives run at both temperatures, because the phase is worst cold
and the loss hot. The rf figures are from the extracted core, nominal part,
trims chosen at tt. They were recorded with the trims of the transistors'
own table (010 and 010) and the function bench with the trim pins at 100,
before the trim moved onto the model, and have not been run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ff_1v14_hot
     - ss_1v26_cold
   * - RMS phase error after trim (deg)
     - 6.98
     - 6.30
     - 6.29
     - 5.75
     - 4.63
     - 5.60
   * - before trim (deg)
     - 6.32
     - 5.75
     - 7.58
     - 7.04
     - 4.68
     - 6.87
   * - loss, worst state (dB)
     - 12.41
     - 12.52
     - 10.24
     - 10.53
     - 11.33
     - 11.01
   * - gain error (dB)
     - 0.90
     - 0.90
     - 0.74
     - 0.73
     - 0.91
     - 0.72
   * - S11, S22 (dB)
     - -11.2, -12.2
     - -11.1, -11.9
     - -10.3, -10.6
     - -10.4, -10.9
     - -10.7, -11.3
     - -10.6, -11.5
   * - switch Ron W, 40 um (ohm um)
     - 1977
     - 1901
     - 947
     - 1062
     - 1374
     - 1223
   * - mid-bias settling (ns)
     - 93.7
     - 94.8
     - 127.2
     - 130.0
     - 93.1
     - 129.6
   * - mid-bias steady current (uA)
     - 21.2
     - 20.8
     - 19.2
     - 18.9
     - 20.9
     - 19.2
   * - power-down discharge (ns)
     - 73.0
     - 74.5
     - 111.2
     - 114.1
     - 74.7
     - 111.2
   * - function: phase error (deg)
     - 5.98
     - 5.53
     - 7.09
     - 5.40
     - 3.29
     - 3.68
   * - function: wake-up (ns)
     - 127.4
     - 127.5
     - 125.8
     - 126.4
     - 126.8
     - 126.4
   * - function: ready margin (ns)
     - 5.55
     - 5.34
     - 8.12
     - 7.18
     - 5.31
     - 7.95
   * - function: active, power-down current (uA)
     - 23.8, 0.00
     - 23.4, 0.00
     - 22.5, 0.01
     - 23.2, 0.76
     - 24.5, 0.68
     - 22.1, -0.02
   * - function: power-down level (mV)
     - 0.14
     - 0.16
     - 1.41
     - 1.75
     - 0.30
     - 1.46

The function rows come from ``make crossed-function`` (six runs, 28 minutes on
8 cores beside other runs). No block stopped working and no limit of the
specification is missed at any crossing, so no case was added to the
configuration. The ready margin is least at ff_1v14_hot (5.31 ns) and the
ss corners with bcs passives (5.34 and 5.55 ns), close to the 5 ns design
margin. The least margins are
the loss at ss_bcs_hot (12.52 dB against 13 dB) and the gain error at
ff_1v14_hot (0.91 dB against 1.0 dB). The mid-bias bench alone settles in
127 to 130 ns at 1.26 V with wcs resistors, against 94 ns at 1.14 V.


Crossed corners on rev B
~~~~~~~~~~~~~~~~~~~~~~~~

``make crossed RECORD_JOBS=4`` on commit 4f9c6f5 (the swapped core with its
collectors off the active area) runs the rfsw, midbias, rf and model benches
at the six crossings, nominal part, trims 011 and 011 chosen at tt and held.
The rf and model figures are from the extracted core, the midbias figures
from the schematic. Where the two shifts add (ss with bcs passives, ff with
wcs passives) the RMS phase error stays within 4.2 deg.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_bcs_cold
     - ss_bcs_hot
     - ff_wcs_cold
     - ff_wcs_hot
     - ff_1v14_hot
     - ss_1v26_cold
   * - RMS phase error after trim (deg)
     - 2.77
     - 2.54
     - 4.16
     - 3.26
     - 2.05
     - 2.05
   * - before trim (deg)
     - 2.63
     - 2.69
     - 4.66
     - 3.77
     - 2.38
     - 2.55
   * - loss, worst state, 16.8 GHz (dB)
     - 11.95
     - 11.96
     - 9.47
     - 9.82
     - 10.54
     - 10.43
   * - S11 / S22 (dB)
     - -12.16 / -10.49
     - -11.99 / -10.57
     - -12.48 / -10.32
     - -12.51 / -10.47
     - -12.27 / -11.09
     - -12.47 / -10.81
   * - cascade of the bits alone (deg)
     - 2.87
     - 2.62
     - 4.05
     - 3.17
     - 2.04
     - 1.99
   * - bit180 / bit90 alone, match (dB)
     - -15.88 / -10.62
     - -15.56 / -10.73
     - -16.39 / -11.56
     - -17.04 / -11.76
     - -16.09 / -11.94
     - -17.02 / -11.70
   * - bit22 / bit45 alone, match (dB)
     - -16.05 / -17.02
     - -16.19 / -17.46
     - -17.29 / -18.24
     - -17.25 / -18.34
     - -16.64 / -17.50
     - -17.13 / -18.67
   * - model against transistors (deg)
     - 0.34
     - 0.34
     - 0.59
     - 0.50
     - 0.42
     - 0.36

Every row of signoff/meishift.toml that applies at every corner is met at
the six crossings, and so are bit22_match, bit45_match and cascade_alone.
The target exits with an error all the same, because ``signoff sim`` also
judges the rows that signoff/meishift.toml holds at tt alone (the step and
balance of each bit alone) at the corners it is given. At the crossings
bit22's step errs by up to 3.98 deg (ss_bcs_cold), bit45's by 2.03 deg and
bit180's by 1.98 deg, and the tees' loss balance reaches 0.42 and 0.45 dB.
These are the bits' corner shifts, not limits. The midbias figures of this
run are in ``build/crossed/benches.txt`` and were not reviewed here.
``make crossed-function`` was not run on rev B.

Whole macro on the extracted core
---------------------------------

The function bench on the extracted core, one run a corner, with the trim
pins at the nominal part's codes 011 and 010 (``signoff run
signoff/meishift.toml`` in ``bash .ci/run`` on commit 1c78a68, fingers
merged, the deck of Function deck below). Phase error is the worst of codes
1111, 1001, 1010 and 1100 against the ideal step at 16.8 GHz. The ready
margin is the time from the last of the mid-bias, every island and every
gate entering its 2% band to ready, at wake-up and after each code change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase error (deg)
     - Wake-up (ns)
     - Ready margin (ns)
     - Active (uA)
     - Power-down (uA)
     - Power-down level (mV)
   * - tt
     - 5.44
     - 126.4
     - 7.65
     - 22.79
     - 0.02
     - 0.54
   * - ss_cold
     - 7.81
     - 127.5
     - 7.06
     - 19.96
     - 0.01
     - 1.34
   * - ss_hot
     - 7.39
     - 127.6
     - 6.84
     - 19.65
     - 0.02
     - 1.50
   * - ff_cold
     - 4.95
     - 125.8
     - 7.76
     - 26.72
     - 0.03
     - 0.14
   * - ff_hot
     - 4.29
     - 126.3
     - 6.71
     - 27.40
     - 0.79
     - 0.33

Wake-up stays within the 130 ns budget and the ready margin above 5 ns at
every corner, so Settle was not lengthened. With the trim pins at 100 the
earlier deck read 3.40 deg at tt and 7.58 deg at ss_cold. The chosen codes
minimise the RMS over the band, and at 16.8 GHz alone they leave code 1100
5.8 deg off at tt (``make states``), which sets the worst code here.

In the same run the rf bench chose 011 and 010 on the model for the nominal
part and samples 3 and 4, and 010 and 010 for samples 1, 2, 5 and 6. With
the per-finger netlist every sample had chosen 011 and 010, and the change
comes from the one mismatch draw of each merged switch (see Merged switch
fingers). The transistors' own table chose 001 on trim180 for the four
samples at 010, 010 for the nominal part and sample 4, and the same code
for sample 3. The model's choice cost 0 to 0.052 deg.

Sequencer through the flow
--------------------------

``make flow`` runs the stock OpenROAD flow on ``rtl/meishift_ctrl.sv`` with
``flow/config.mk`` (platform ihp-sg13g2, CORNERS = slow fast, a 100 MHz clock
with 5% early and late derates on cells and nets), in about 2 minutes on two
cores. ``flow/run.sh`` then loads the routed database with the slow, fast
and typical Liberty and prints the figures that the ``flow`` bench judges.
The hand-placed sg13g2_and2_1 and sg13g2_lgcp_1 reach the final netlist as
they are, and the script fails if either is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Setup slack, slow / fast
     - 5.40 / 5.63 ns
   * - Hold slack, slow / fast
     - 0.21 / 0.11 ns
   * - Detailed-route violations
     - 0
   * - Cell area
     - 1923 um2 (die about 105 by 105 um with the platform's ring margin)
   * - Power at 100 MHz, typical Liberty, code steady
     - 2.1 uW (1.7 uA)
   * - The same with the clock gate open (wake-up and Re-settle only)
     - 89.5 uW

The steady figure agrees with the function bench, where the whole macro
draws 22.8 uA at tt, almost all of it in the two dividers.

The logic bench runs the same self-checking testbench on the RTL and on the
flow's final netlist with the kit's cell models, with 0 failures and 0
unknown outputs in both. The count and kick registers take their widths from
N_READY and N_KICK, and the RTL stops at elaboration when the counts are out
of order (N_APPLY, N_BOOST, N_READY) or N_KICK is below 2. The RTL run is
repeated with N_BOOST = 16, N_READY = 18 and N_KICK = 8, which need a 5-bit
count and a 4-bit kick register. With the fixed 4-bit count of the first RTL
that run wraps the counter and fails from edge 18 on. The netlist is mapped
at the shipped parameters only. On the netlist the two code registers, which have
no reset, are given unequal values while en is low at power-up, because
Icarus otherwise keeps the kick counter unknown through the X on their
compare, which a real flop never holds. The RTL run starts every register
unknown. The planted logic fault (ready_unmasked) is a patch to the RTL, so
the RTL run catches it (23 failures). The netlist run reads the netlist that
``make flow`` built before the patch, and catches it only when the flow is
run again on the patched copy.

Merged switch fingers
---------------------

With capacitance-only extraction the fingers of a switch share their four
nets, so they are one device in parallel copies. ``make merged`` runs
``meishift/merge_fingers.py`` on the netlist of ``signoff extract`` and
writes ``build/extracted/meishift_core_merged.spice``, where each group of
MOS fingers with the same model, nets (drain and source either way round),
finger size and options is one device line with m set to the finger count
and the fingers' mean junction areas and perimeters. Every capacitor,
resistor and other device is copied as it stands. The 516 MOS fingers of the
core become 21 devices. Both configurations simulate it through signoff's
``extracted`` key, which holds it to the schematic and to Magic's
capacitance. ``-D core_netlist=build/extracted/meishift_core.spice`` on
``signoff sim`` gives back the netlist of one device a finger.

The fingers are merged by m rather than into one device of the total width
with ng fingers. In a 145 um switch as 58 fingers of 2.5 um, the kit's PSP
gives 67.8 fF of gate overlap and fringe capacitance on each side, and
39.5 fF as one device with ng = 58 and the same summed areas (ngspice
``show`` of each, gate at 0 V). That moved the nominal part's untrimmed RMS
at tt from 5.27 to 6.64 deg, so the ng form is not the same circuit. The m
form gives the per-finger figures exactly.

The merged netlist was compared with the per-finger one on every figure of
the rf, compress and function benches at tt and ss_cold, with the nominal
part, in separate ``signoff sim signoff/meishift.toml BENCH --corner CORNER``
runs of each (extracted layout).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures
     - Largest difference
   * - rf, tt and ss_cold
     - every printed figure, trim codes included
     - none at the printed precision (0.001 deg, 0.001 dB)
   * - compress, tt and ss_cold
     - phase_shift_deg (0.874 and 0.678 deg) and every state's move
     - 0.00003 deg
   * - function, tt and ss_cold
     - every figure (phase of each code, wake-up, ready margin, both
       currents, power-down level)
     - 0.026 deg, 0.05 ns, 0.001 uA, 0.0001 mV

Each is within the 0.05 deg, 0.02 dB, 0.5 ns and 0.1 uA that we set for
using it. A compress run at tt took 844 s of analysis on the per-finger
netlist and 113 to 169 s on the merged one, and an rf run 56 s against 28 s
of user time.

Mismatch draws differ. The kit draws delvto and factuo with a sigma scaled
by the device's whole area (m times w times l), so the merged device has the
distribution of its fingers' mean. The width and length offsets are drawn
once for the device, as the kit draws them for one device with ng fingers,
where separate fingers each drew their own. The same six samples at tt
(``signoff sim signoff/meishift.toml rf --corner tt --samples 6``) gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - phase_rms_deg, per finger / merged
     - phase_rms_untrimmed_deg
     - il_worst_db
     - gain_rms_db
     - s11_worst_db
     - s22_worst_db
   * - 1
     - 4.424 / 4.496
     - 5.272 / 5.492
     - 11.102 / 11.080
     - 0.778 / 0.802
     - -10.673 / -10.616
     - -11.401 / -11.531
   * - 2
     - 4.403 / 4.468
     - 5.258 / 5.355
     - 11.094 / 11.094
     - 0.774 / 0.802
     - -10.646 / -10.597
     - -11.411 / -11.543
   * - 3
     - 4.368 / 4.377
     - 5.219 / 5.204
     - 11.118 / 11.116
     - 0.780 / 0.776
     - -10.666 / -10.641
     - -11.405 / -11.418
   * - 4
     - 4.390 / 4.390
     - 5.239 / 5.261
     - 11.104 / 11.113
     - 0.777 / 0.780
     - -10.654 / -10.662
     - -11.399 / -11.397
   * - 5
     - 4.373 / 4.484
     - 5.252 / 5.388
     - 11.112 / 11.083
     - 0.776 / 0.802
     - -10.658 / -10.646
     - -11.394 / -11.435
   * - 6
     - 4.380 / 4.494
     - 5.243 / 5.478
     - 11.100 / 11.074
     - 0.776 / 0.802
     - -10.676 / -10.647
     - -11.385 / -11.544

The spread of the six samples' phase_rms_deg grew from 0.021 to 0.054 deg
(sigma), and trim_delta_deg ranges from -0.996 to -0.827 deg against -0.879
to -0.848 deg. Every sample still meets every row. The one-device draw is the
kit's own model of a multi-finger device, as in the schematic, and it is the
one that the sign-off now uses.

Compress deck
-------------

The compress deck runs each state once, with one copy of the macro at
-30 dBm and one at 0 dBm side by side at a fixed 1 ps step, so that both
levels take the same time points and the step's error cancels in their
difference. Each copy has its own kit buffers on the control lines, because
shared buffers carried the 0 dBm tone onto the other copy's gates and moved
its phase by 0.14 deg. On one state at tt (merged core), two copies with
their own buffers cost 1,208 points and 7.5 s against 2,416 points and 7.8 s
for two transients, and one copy stepped from one level to the other in a
2.4 ns transient cost 2,408 points and 7.9 s. The buffers' transistors cost
more than the merged core, so no form halves the cost of a state.

At tt (``signoff sim signoff/meishift.toml compress --corner tt``) the new
deck takes 19,328 points and 113 s of analysis, against 38,656 points and
128 s of user time for two transients a state, and every state's move agrees
within 0.0001 deg (phase shift 0.874 deg, state 3).

.. list-table::
   :header-rows: 1

   * - Corner, step
     - phase_shift_deg (state)
     - Points
     - Analysis (s)
   * - tt, 1 ps
     - 0.8740 (3)
     - 19,328
     - 169.0
   * - tt, 2 ps
     - 0.8840 (3)
     - 18,422
     - 157.8
   * - ss_hot, 1 ps
     - 0.9375 (3)
     - 19,328
     - 167.8
   * - ss_hot, 2 ps
     - 0.9475 (3)
     - 18,247
     - 143.2

A 2 ps ceiling agreed within 0.011 deg on every state at tt and 0.015 deg at
ss_hot, reading higher on every state. It is not a fixed step, though. The
step control then sets the steps (median 1.3 ps, down to 0.02 ps, with about
270 rejected a transient), and it saved only 5% of the points, within the
spread of the run times under load (the same 1 ps deck took 169 s and
113 s at tt). We keep 1 ps.

Function deck
-------------

The function deck now runs 845 ns instead of 1000 ns. With the RF path
alone on the extracted core at the deck's 1 ps steps, the phase per code
still rang by 0.6 to 1.1 deg 0.2 ns after the tone's ramp, where the fit used
to start, and settled within about 0.05 deg from 0.65 ns on, at tt, ss_cold
and ff_hot. Other ramps (linear over 0.15 and 0.3 ns, raised cosine over 0.2
to 0.8 ns) needed as long from the window's opening to the end of the fit.
Each window therefore ramps up on a raised cosine over 0.3 ns and is 1.28 ns
long, and the fit takes the three periods from 0.65 ns after the ramp.

.. list-table::
   :header-rows: 1

   * - Event
     - Before (ns)
     - Now (ns)
   * - en rises
     - 52
     - 52
   * - reference window, before Apply
     - 127
     - 127
   * - window on code 1111
     - 210
     - 210
   * - code changes (1001, 1010, 1100)
     - 252, 372, 492
     - 252, 312, 372
   * - windows on those codes
     - 320, 440, 560
     - 307.5, 367.5, 427.5
   * - en falls
     - 782
     - 642
   * - end of run
     - 1000
     - 845

- The first change stays at 252 ns, because wake-up is read against the
  mid-bias just before it, which still drifts by about 1 mV in 50 ns.
- Later changes come every 60 ns. ready rises 54 ns after each, and each
  window opens 1.0 to 1.6 ns after ready.
- The 200 ns of steady code for the active current start 6 ns after the last
  ready. Power-down keeps 150 ns of decay and five clock periods, because the
  nodes decay with about 24 ns and would read about 12 mV at ss_hot after
  100 ns.

Every figure of the new deck against the earlier deck on the same merged
netlist (``signoff sim signoff/meishift.toml function --corner CORNER``,
extracted layout):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - Ready margin (ns)
     - Phase error (deg)
     - Active (uA)
     - Power-down (uA)
     - Level (mV)
   * - tt
     - 126.4 / 126.4
     - 7.650 / 7.653
     - 5.602 / 5.435
     - 22.79 / 22.79
     - 0.027 / 0.025
     - 0.542 / 0.541
   * - ss_cold
     - 127.5 / 127.5
     - 7.060 / 7.060
     - 8.277 / 7.807
     - 19.95 / 19.96
     - 0.009 / 0.009
     - 1.335 / 1.335
   * - ss_hot
     - 127.6 / 127.6
     - 6.840 / 6.841
     - 7.703 / 7.388
     - 19.64 / 19.65
     - 0.025 / 0.024
     - 1.498 / 1.497
   * - ff_cold
     - 125.8 / 125.8
     - 7.754 / 7.757
     - 4.596 / 4.948
     - 26.71 / 26.72
     - 0.036 / 0.033
     - 0.143 / 0.143
   * - ff_hot
     - 126.3 / 126.3
     - 6.693 / 6.712
     - 4.519 / 4.293
     - 27.39 / 27.40
     - 0.792 / 0.791
     - 0.326 / 0.326

Wake-up, the ready margin, both currents and the level agree within
0.02 ns, 0.01 uA and 0.001 mV. The phase per code moves by +0.16 to
+0.52 deg, which is the ring-down that the earlier windows read, within
about 0.05 deg of what the RF path alone predicts. The worst code improves
at four corners and reads 0.35 deg higher at ff_cold.

Against the S-parameters of the states (trims 011 and 010, 16.8 GHz), each
code now reads +0.19 to +0.70 deg off at tt, -0.16 to +0.31 deg at ff_hot and
+0.85 to +1.69 deg at ss_cold, where the earlier deck read within 0.31 deg at
tt. The code windows agree with the RF path alone within 0.15 deg (0.38 deg
at ss_cold). The difference comes from the reference window at 127 ns, which
is taken during wake-up and reads 0.47 deg at tt and 1.22 deg at ss_cold off
a settled state 0000. The window was kept there at first, so the phase per
code carried this offset. The reference is now a settled code 0000 (see
Start-up hand-off).

The longer windows cost more points than the shorter schedule saves. At tt
the deck takes 15,656 time points (11,416 accepted) and 599 s of analysis,
against 14,107 points and 531 s for the earlier deck run by ngspice under the
same load. Cheaper integration was tried on the first 240 ns of the run
(wake-up and two windows, tt), against a reference run at 0.3 to 0.5 ps in
the windows that both gear and the trapezoidal rule agree on within
0.004 deg:

.. list-table::
   :header-rows: 1

   * - Variant
     - Time points
     - Analysis (s)
     - Error of the 1111 step (deg)
   * - the deck (gear, pacer at 4 x 16.8 GHz)
     - 5,644
     - 207
     - +0.062
   * - trtol = 14
     - 4,415
     - 160
     - +0.136
   * - pacer at 3 x 16.8 GHz
     - 4,740
     - 177
     - +0.173
   * - both
     - 3,724
     - 138
     - +0.254
   * - trapezoidal rule
     - 4,271
     - 158
     - -0.214
   * - trapezoidal rule, trtol = 14
     - 3,135
     - 111
     - +0.116
   * - trapezoidal rule, no pacer
     - 2,483
     - 82
     - -0.169

Every cheaper variant errs by two to four times as much, and three of them
take median steps in the fit above the 1.5 ps that the post script accepts.
trtol = 14 was then run over the whole deck at the five corners
(``signoff sim signoff/meishift.toml function --corner CORNER``, merged
netlist). It took 11,559 to 12,096 points and 447 to 471 s a run, 22% less,
but moved the active current by 0.09 to 0.14 uA (22.66 against 22.79 uA at
tt), the phase of single codes by up to 0.16 deg and the ready margin by up
to 0.1 ns. We keep the deck as it is.

The per-finger core (the same command with
``-D core_netlist=build/extracted/meishift_core.spice``) agrees with the
merged one within 0.026 deg, 0.05 ns and 0.001 uA at tt and ss_cold, at
877 s of analysis against 577 to 599 s.

Start-up hand-off
-----------------

The mid-bias comes from two dividers. The steady divider (four 15 kohm units
under a 10 um pmos) stays on in Active and draws 20 uA. The start-up divider
(four 1 kohm units between a 33 um pmos and a 40 um nmos) is on from the
synchroniser's release until the start-up ends, and again for N_KICK clocks
after every code change, so that the island charge moved by each change is
put back within the schedule. Together the islands, the decoupling cap and
the switch gates' coupling load mid with about 15.5 pF, so the steady
divider alone (11.25 kohm from mid) has a time constant of about 175 ns.

Every charge that the hand-off leaves on mid therefore decays with those
175 ns. In the function runs of commit 8fc8a80 the hand-off stepped the
mid-bias down by 5.2 mV at tt and 6.8 mV at ss_cold, and the steady divider
then needed most of the run to pull it back, so that ready rose before the
bias had settled (G1).

We found the cause in the first 250 ns of the function deck at tt with the
divider's inner nodes saved. It is not channel charge. boost_n (an o21ai_1 on
the 30 um pmos gate) rises within about 0.5 ns, and the pmos lets go at
176.5 ns, while sink (a nand4_1 on the 40 um nmos gate) falls more slowly
and the nmos conducts until about 177.0 ns. For that half ns the bottom half
of the divider alone hangs on mid. Between 176.5 and 177.0 ns 57 fC left mid
through the bottom resistor and 21 fC came in through the top one, 43 fC net
over the 2 ns of the hand-off. Mid fell 15.6 mV on its own 2 pF, and the
islands shared the loss within 5 ns. Which switch lets go first is set by
the two driver cells and their loads, not by the mid-bias block.

The start-up divider now meets mid through a pass switch (10 um nmos) at its
tap, gated by sink directly, while both rail switches see their gates
through rppd (about 20 and 15 kohm, about 1 ns with their gate
capacitance). The pass switch opens as sink falls below about 0.75 V, before
either rail switch lets go, so the order in which the rails turn off no
longer reaches mid. What is left is the pass switch's own channel charge,
and a half-size dummy on boost_n, which moves the opposite way, takes most of
it back (on the trial deck of Failures and fixes, the hand-off's own share
fell from 0.19% to 0.05% at tt with it). The pass switch's resistance would slow the start-up, so the units are
1 kohm instead of 1.5 kohm and the pmos is 33 um, which keeps the ratio of
the two dividers at every corner. With the kick gone, the 175 ns tail is no
longer excited at the hand-off, and what decays with it is the Apply kick's
remainder.

Hand-off figures of the function bench (``signoff sim signoff/meishift.toml
function --corner CORNER``, extracted core with the sequencer as
transistors). The step is mid 1.5 ns before the hand-off minus its lowest
value from 3 to 25 ns after. Before and after are taken against the settled
value at the end of the steady stretch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step, 8fc8a80 (mV)
     - Step, fede640 (mV)
     - Mid before the hand-off, fede640
     - Mid after the hand-off, fede640
   * - tt
     - 5.19
     - 0.50
     - -0.42%
     - -0.59%
   * - ss_cold
     - 6.76
     - 0.60
     - -0.75%
     - -0.96%
   * - ss_hot
     - 6.84
     - 0.65
     - -0.79%
     - -1.02%
   * - ff_cold
     - 5.27
     - 0.48
     - -0.12%
     - -0.28%
   * - ff_hot
     - 6.07
     - 0.57
     - -0.11%
     - -0.29%

On fede640 the hand-off itself moved mid by about 0.2% at every corner. Mid
was left within 0.6% of its settled value at tt and 0.3% at ff, but 1.0% at
ss, where 0.75 to 0.79% of the Apply kick was still there before the
hand-off, so the aim of 0.5% was not met at ss. The start-up divider has
40 ns (counts 7 to 11) to put the Apply kick back, and the port islands,
which follow mid through their 2.6 kohm feeds, still lagged it by 0.4% at
the hand-off. A sequencer mapped with N_APPLY = 6, one clock earlier, was
tried at ss_cold and ss_hot (not kept): mid read -0.65% and -0.67% before
the hand-off and -0.84% and -0.89% after, and the ready margin 21.2 and
21.0 ns, so the counts stayed as they were. That mapping drives sink from a
nand3_1 and boost_n from an a21o_1, and its hand-off step was 0.55 and
0.62 mV, so the fix does not rest on the driver cells. The present design
meets the aim (see Hand-off on the redrawn bits).

On the mid-bias bench (``signoff sim signoff/meishift.toml midbias``, its
lumped island load and inverter drivers), settling is 104.5, 124.1 and
86.6 ns at tt, ss_cold and ff_hot against 110.6, 129.6 and 93.2 ns before,
and the ratio of the two dividers differs by 0.03%, 0.14% and 0.29%
against 0.01%, 0.08% and 0.10%, since the switches are now a larger share of
the 4 kohm start-up divider.

Function figures, before on commit 8fc8a80 (its deck and post script, the
reference window held during wake-up, final values read 2 ns before the first
code change) and after on commit fede640 (the deck and post script below):

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - Ready margin (ns)
     - Phase error (deg)
     - Active (uA)
     - Power-down (uA)
     - Level (mV)
     - Points
     - Analysis (s)
   * - tt
     - 126.4 / 102.2
     - 7.65 / 24.84
     - 5.44 / 5.87
     - 22.79 / 22.76
     - 0.025 / 0.025
     - 0.54 / 0.15
     - 15,656 / 16,280
     - 373 / 377
   * - ss_cold
     - 127.5 / 104.1
     - 7.06 / 21.47
     - 7.81 / 9.19
     - 19.96 / 19.93
     - 0.009 / 0.009
     - 1.34 / 0.44
     - 15,371 / 15,962
     - 380 / 359
   * - ss_hot
     - 127.6 / 104.9
     - 6.84 / 21.33
     - 7.39 / 8.70
     - 19.65 / 19.62
     - 0.023 / 0.023
     - 1.50 / 0.52
     - 15,229 / 15,767
     - 339 / 371
   * - ff_cold
     - 125.8 / 100.2
     - 7.76 / 26.60
     - 4.95 / 4.66
     - 26.72 / 26.69
     - 0.033 / 0.035
     - 0.14 / 0.03
     - 15,697 / 16,343
     - 325 / 377
   * - ff_hot
     - 126.3 / 100.9
     - 6.71 / 25.49
     - 4.29 / 4.47
     - 27.40 / 27.32
     - 0.791 / 0.763
     - 0.33 / 0.16
     - 15,689 / 16,312
     - 322 / 371

The ready margins before were read against the
early final value; against the settled value they were -28 and -35 ns at
ss_cold and ss_hot (G1). The power-down level is lower because mid is now
clamped through a 1 kohm unit.

The ready margin is now read against the settled value and is 21 to 27 ns,
set by a code change. At wake-up, ready comes 30 to 42 ns after the last
island enters its band. The worst code's phase error rises by 0.4 deg at tt
and 1.4 deg at ss_cold, about the error of the reference taken during
wake-up (0.47 and 1.22 deg): each code is now read against a settled code
0000.

The deck now runs 905 ns. Code 0000 follows 1100 at 432 ns, and its window
at 487.5 ns is the reference; the window held during wake-up at 127 ns is
gone, so the deck still has five windows. en falls at 702 ns. At tt the deck
takes 16,280 time points and 377 s of analysis against 15,656 and 373 s
before, each run beside two others.

The post script takes the settled value of the mid-bias and of each island
at the end of the steady stretch before power-down, 2 ns before en falls,
and fails with the node's name if it moves by more than 0.05% of its value
over the 40 ns before. Gates are compared with the rail that they are driven
to. Wake-up and each settling time are read against these values, so a tail
that is still moving at the first code change is no longer taken as final.
A node that is still outside its band 2 ns before the next event fails the
run with its name. The drift over those 40 ns was 0.08 to 0.12 mV at the
five corners, against 0.14 to 0.16 mV allowed.

Wake-up at ss_cold in the clean-clone run of commit 9dc6a77, the merged
core with its tees swapped (``benches/wakeup_plot.py`` on the function run
of that CI). The mid-bias settles at 284.2 mV, and its 2% band is shaded.
The dip at about 85 ns is the Apply kick, and the hand-off at about 125 ns
no longer moves it. The last island is now n1, the island of both tees,
which the Apply kick throws up to about 300 mV and which enters its band
102.1 ns after en, and ready rises at 144.1 ns. In the cd14d93 run the last
island was b180_lpm, in its band at 99.4 ns.

.. image:: wakeup.png

Hand-off on the redrawn bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since fede640 the bits have been redrawn (the resonant bits with port
inductors and bit90 with a narrow high-pass pair). On this design the aim is
met at every corner with the mid-bias, the island feeds and the sequencer's
counts as they are, so none of them was changed. The switches that change
state at Apply now total 848 um against 1180 um on fede640.

The figures below come from ``python3 benches/handoff.py RUN --vdd VDD`` on
the function runs of commit a0bf071 (``signoff sim signoff/meishift.toml
function --corner CORNER``, the extracted merged core with the sequencer as
transistors, each run beside up to two others). The script reads mid and
every island at the clock edge that ends the start-up (count N_BOOST,
175.2 ns in the deck) and their lowest values from 4.5 to 26.5 ns after that
edge, each against its settled value at the end of the steady stretch. With
the hand-off 1.5 ns after the edge, this is the definition of the table
above. The step is mid at the edge minus its lowest value after it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid before, fede640 / a0bf071
     - Mid after, fede640 / a0bf071
     - Step, a0bf071 (mV)
     - Lowest island after, a0bf071
   * - tt
     - -0.42% / -0.040%
     - -0.59% / -0.121%
     - 0.243
     - b180_lpm, -0.146%
   * - ss_cold
     - -0.75% / -0.175%
     - -0.96% / -0.250%
     - 0.215
     - b90_lpm, -0.274%
   * - ss_hot
     - -0.79% / -0.160%
     - -1.02% / -0.246%
     - 0.244
     - b90_lpm, -0.271%
   * - ff_cold
     - -0.12% / +0.128%
     - -0.28% / +0.022%
     - 0.334
     - b180_lpm, +0.004%
   * - ff_hot
     - -0.11% / +0.210%
     - -0.29% / +0.076%
     - 0.423
     - b180_lpm, +0.065%

Mid stays within 0.25% of its settled value after the hand-off at ss_cold
and ss_hot, and every island within 0.28%. At ff mid sits above its settled
value before the hand-off, and the step brings it to within 0.08%.

In the ss_cold run the Apply kick takes mid 3.2% low 6.5 ns after the edge
at count 7, and mid is back within 0.2% of its settled value 16 ns later,
about 18 ns before the hand-off. What is left at the hand-off is the level
of the start-up divider itself, which holds mid 0.16 to 0.18% under its
settled value at ss, and a step of 0.21 to 0.24 mV. On the mid-bias bench
at ss_cold (``signoff sim signoff/meishift.toml midbias --corner ss_cold``
on a0bf071) both dividers together sit 0.14% under the steady divider
alone. The port islands no
longer lag, and every island is within 0.05% of mid at the edge.

The code changes are not held to this aim. The change from 1010 to 1100
kicks mid 4.0% low at ss_cold, and the N_KICK clocks of the start-up divider
leave it 0.7% low. Read from the same runs' waveforms, mid is 0.87% (ss_cold)
and 0.88% (ss_hot) under its settled value 2 ns before the change to 0000,
and the port island n3 0.92% and 0.93%, inside the 2% band that ready waits
for.

Function figures of fede640 (the after column of the table above) against
the runs of a0bf071:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - Ready margin (ns)
     - Phase error (deg)
     - Active (uA)
     - Power-down (uA)
     - Level (mV)
     - Points
     - Analysis (s)
   * - tt
     - 102.2 / 98.66
     - 24.84 / 25.60
     - 5.87 / 1.80
     - 22.76 / 22.77
     - 0.025 / 0.025
     - 0.15 / 0.020
     - 16,280 / 16,200
     - 377 / 336
   * - ss_cold
     - 104.1 / 100.2
     - 21.47 / 21.53
     - 9.19 / 6.21
     - 19.93 / 19.93
     - 0.009 / 0.008
     - 0.44 / 0.074
     - 15,962 / 15,812
     - 359 / 308
   * - ss_hot
     - 104.9 / 100.7
     - 21.33 / 21.24
     - 8.70 / 5.87
     - 19.62 / 19.62
     - 0.023 / 0.023
     - 0.52 / 0.095
     - 15,767 / 15,600
     - 371 / 303
   * - ff_cold
     - 100.2 / 96.83
     - 26.60 / 29.24
     - 4.66 / 3.78
     - 26.69 / 26.69
     - 0.035 / 0.035
     - 0.03 / 0.004
     - 16,343 / 16,393
     - 377 / 345
   * - ff_hot
     - 100.9 / 97.21
     - 25.49 / 28.86
     - 4.47 / 3.01
     - 27.32 / 27.32
     - 0.763 / 0.764
     - 0.16 / 0.129
     - 16,312 / 16,230
     - 371 / 340

On the merged core with its tees swapped, in the function runs of the
clean-clone CI of commit 9dc6a77 (``python3 benches/handoff.py --vdd 1.14
RUN``), mid is 0.18% and 0.16% low before the hand-off at ss_cold and
ss_hot and 0.25% low after it, and the lowest island 0.27% low, so the aim
of about 0.5% holds. The wake-up plot above is from this run.

Run cost
--------

A transient bench costs its time points times the cost of a point, and the
cost of a point follows the device count. The function and compress benches
print both for every run (points and cpu_s, from ngspice's rusage, where the
point count includes rejected steps). With the fingers merged, a point of
the core alone is about seven times cheaper, so the compress bench is now set
by its kit buffers and the function bench by the sequencer's 75 standard
cells as transistors (about 38 ms a point).

Time points and analysis time of each transient run in ``bash .ci/run`` on
a clean clone of commit 1c78a68 (8 cores, both configurations side by side):

.. list-table::
   :header-rows: 1

   * - Corner
     - function points
     - function analysis (s)
     - compress points
     - compress analysis (s)
   * - tt
     - 15,656
     - 604
     - 19,328
     - 120
   * - ss_cold
     - 15,371
     - 578
     - 19,328
     - 118
   * - ss_hot
     - 15,229
     - 584
     - 19,328
     - 121
   * - ff_cold
     - 15,697
     - 620
     - 19,328
     - 135
   * - ff_hot
     - 15,689
     - 615
     - 19,328
     - 144

The function bench takes about 50 of the 86 CPU-minutes of
``signoff/meishift.toml`` and compress about 11. The rest is the 35 rf runs
(about 30 s each, most of it the trim search on the model), the five model
runs, the flow, the logic bench and the three faults.

.. list-table::
   :header-rows: 1

   * - Run in that CI
     - Wall
     - CPU (user and system)
   * - unit tests
     - 57 s
     - 2.1 min
   * - ``signoff run signoff/meishift.toml``
     - 872 s
     - 86.0 min
   * - ``signoff run signoff/meishift_core.toml``
     - 65 s
     - 3.2 min
   * - ``bash .ci/run`` in all
     - 972 s
     -

The two configurations take 89.2 CPU-minutes together, within the budget of
90, against 196 for rev A (commit 3e99a0f, 38 minutes on 8 cores). A second
clean-clone run of the same design (commit 37f5981, documents changed
only) took 1062 s in all and 97.4 CPU-minutes for the two configurations
(93.4 and 3.9), over the budget. The same deck's analysis time moves by up
to a third from run to run with the machine's load, so the budget is not
met with any margin, and it stays on the pending list. The merged
netlist made compress about seven times cheaper a run and the rf bench about
half. The function bench gained little, because the sequencer's cells set the
cost of its points, and its longer windows took back what the shorter
schedule saved. On a 2-core machine the CPU time alone would set the run at
about 45 minutes plus the build, which was not run. The margin to the budget
is small, and the function deck is where the next saving must come from.

The clean-clone run of commit cd14d93 (rev B's first cut, 8 cores, little other
load on the machine) took 618 s in all. Its sign-off runs took 59.0
CPU-minutes (57.4 for meishift and 1.6 for meishift_core, with four faults),
and the unit tests 0.9. The function runs took 15,600 to 16,393 points and
400 to 431 s of analysis a corner, and the compress runs 19,345 points and
75 to 86 s. The deck has about 4% more points than before (the reference
window on an applied 0000), but a point cost about a third less than in the
runs above, which ran beside other work. A second clean-clone run, of commit a0e6813
(documents and plots changed only), gave the same figures in every row and
took 907 s in all and 68.2 CPU-minutes for the two sign-off runs (64.7 and
3.4), so the spread of G4 is still there, within the budget.

The clean-clone run of commit 9dc6a77 (the merged core with its tees
swapped, 8 cores, little other load) took 578 s in all. Its sign-off runs
took 53.8 CPU-minutes (52.2 for meishift and 1.6 for meishift_core), and
the unit tests 1.1. The function runs took 15,813 to 16,501 points and 352
to 395 s of analysis a corner, and the compress runs 19,328 to 19,331
points and 65 to 78 s.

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
   On the extracted core a run at tt took 1040 s, 91% of it in device
   evaluation, and a third of its accepted points lay in the 1 us of steady
   code before power-down, at about 48 points a clock period. Active current
   averaged over windows from 100 ns to 1 us of that stretch agreed within
   0.1%, so the deck now keeps 200 ns (20 clock periods) and ends at 1.0 us,
   which took 742 s with every figure within 0.13 ns and 0.05% of the longer
   deck. The compress deck moved from Sparse 1.3 to KLU (878 s against 709 s
   with its runs cut from 1.4 to 1.2 ns, phase shift 0.8936 against
   0.8950 deg at tt).

Tone level 10 dB above its stated -30 dBm
   The compress and function decks drove 63.2 mV of EMF through 50 ohm,
   which is -20 dBm available, while both called it -30 dBm. Each deck now
   states its level once in dBm (pin_dbm, and plarge_dbm in compress) and
   converts it as EMF = sqrt(8 R 10^((P - 30)/10)) with R = 50 ohm. The post
   scripts fit the EMF of every tone, print its available power (tone_dbm,
   large_dbm) and fail if it is more than 0.05 dB from the deck's level. On
   the schematic at tt, compression from -30 dBm was 0.765 deg against
   0.755 deg from -20 dBm, and 0.961 deg at ss_hot.

Function bench phase per code off by up to 1 deg from the S-parameters
   The tone windows ran at 2.3 to 2.4 ps a step, where gear's integration
   error puts about 10 deg on rf_out and up to 1.0 deg on the phase per
   code. meishift_rf alone gave -9.9 to -11.3 deg against sp at these
   steps, -1.6 to -1.9 deg at 1 ps and -0.12 deg at 0.25 ps. Starting the
   fit anywhere from 0.1 to 4.6 ns after the ramp moved the phase by less
   than 0.03 deg, so bit22's ring-down is not the cause. A 67.2 GHz source
   on its own 10 fF capacitor, on only inside the windows, now holds the
   step at 0.92 ps, and the windows are 1.0 ns with a 0.35 ns fit. The post
   script refuses a fit whose median step exceeds 1.5 ps. On the schematic
   at tt the phase per code then agreed with sp within 0.47 deg. Most of the
   rest comes from the reference window at 127 ns, which is taken before the
   islands settle (0.291 V against 0.298 V).

Function run at ss_cold stopped at 146 ns
   With the new windows the ss_cold run stopped at 145.8 ns with timestep
   too small on clk, with or without the step pacer and the ready load.
   gmin of 1e-11 passes (reltol 2e-4 also passes but is slower), so the
   deck uses it. It adds at most about 25 nA of leakage at ff_hot.

Trim made the macro worse where it was chosen
   The per-bit search picked each bank by its own bit's step error, which
   made the 16-state RMS worse at tt in five of six samples. A joint search
   on the cascade of the schematic bits alone still made sample 1 worse at
   tt (3.747 against 3.518 deg), because the bits-alone fixtures lack the
   core's node capacitance. The search then ran on the transistors' own
   table from the sample's core admittance, and it now runs on the bit
   models fitted to the sample's bits alone (see Trim on the model). With
   the model's codes, after-trim minus before-trim was -0.85 deg or better
   on the nominal part and 30 samples at tt (``make trim-stats``).

Switch combs double the off capacitance after extraction
   Magic extracts about 0.16 fF per um of switch width between drain and
   source (24.3 fF on a 145 um switch alone, 56 fF before the upper terminal
   moved to bare Metal1). With the first cut's values the extracted core
   lost 15.2 to 17.1 dB at the five corners, and bit90's reference state
   alone lost 4.6 dB more than on the schematic. We re-solved the
   inductors and the low-pass and shunt capacitors against the extracted
   core (see Re-centring).

Trim deck ran out of memory on the extracted core
   The admittance deck keeps every node's vector of every AC run, which on
   the extracted core grew to about 12 GB and stopped three corners. It now
   saves only the port currents and drops each plot once written.

Via cuts 5 nm off size
   DRC found V2.a, V3.a, V4.a and TV1.a errors, because each cut edge was
   snapped to the 5 nm grid on its own from an array origin on a 2.5 nm
   step. The array origin is now snapped and the cut sizes are exact.

Top-plate slivers at the MIM capacitors
   The cmim PCell's TopMetal1 plate inset depends on the capacitor size
   (0.245 um on a 1.75 um unit, 0.565 um at 3.65 um, 0.06 um at 12.72 um),
   so straps drawn for a fixed inset left slivers (TM1.a, TM1.b). The
   script now reads the plate from the PCell, and straps cover a small
   capacitor's whole plate, which on bit90's 2.34 um end capacitors is
   narrower than TopMetal1's 1.64 um minimum.

Devices that reached vss only through the substrate
   LVS refused the divider dummies, the sink nmos source and the shunt
   capacitors' bottom plates, each of which reached vss only through the
   substrate. A Metal4 rail under the RF row now carries every shunt
   capacitor and the vss pin, with a Metal4 loop through the mid-bias ties.

OpenVAF lost part of a branch fed by two statements
   The first bit models put each lead, junction and capacitor on its own
   contribution statement. A branch that two statements fed lost part of
   its current: bit22 alone differed from the same network of SPICE elements
   by 4.5 deg, and a resistor and a capacitor on one branch in two
   statements gave the wrong admittance outright. Every shunt to vss is now
   summed and stamped in one statement (``model/elements.vams``), and
   ``tests/test_model.py`` holds bit22's module against its SPICE network.

Gate wiring lost or doubled in the model
   With the gate nets eliminated from the extracted capacitance as floating
   nodes, the model was 1.70 deg from the transistors at tt, and bit90 alone
   2.2 deg. Splitting each gate net's capacitance onto the two channel
   terminals gave 1.29 deg, with the error of the opposite sign. The gate is
   now a port of each switch in the model, coupled to both terminals by the
   capacitance fitted from the drawn switch as a three-port, and the model
   is within 0.33 deg at tt.

Planted capacitor deviation that did not move the code
   With one capacitor scale a bit, bit180's centre capacitor at 86 or
   107 fF in the transistors left the model's choice at 011, because the
   fit moved Ron and the switch capacitances instead. The high-pass and the
   low-pass capacitors now have a scale each. On the schematic core the
   planted test could not work at all, because the schematic lacks the
   layout's capacitance and every copy chose trim180 000, so the test plants
   the deviation in a copy of the extracted netlist.

Enable at the clock AND
   OpenSTA checks the AND of clk and en as a clock gate and failed hold
   there by 3 to 4.5 ns, and the first flow padded en with delay cells. en
   is the asynchronous power-down, and the clear and the two-flop
   synchroniser absorb a short clock pulse, so that one check is cut in
   ``flow/constraint.sdc`` with a false path through the AND's enable pin.
   The recovery and removal checks on en stay timed.

Circuit fault that no longer reached the simulation
   The first circuit fault shrank the input DC block in
   ``cir/meishift_core.sp``. Once signoff simulates the extracted core, a
   change to the core's schematic no longer reaches any bench, and the patch
   no longer applied after the output block's plates were swapped. The
   circuit fault is now a slipped decimal point in bit90's port inductors in
   ``cir/meishift_rf.sp`` (48.6 pH for 486 pH), which stays outside the core.
   The numpy network of the extracted core gives -4 dB of S22 with it at
   every corner, so it is aimed at the s22 row.

Fingers merged by ng were another circuit
   The first merged netlist made each switch one device of the total width
   with ng fingers. In the kit's PSP that device has 28 fF less gate
   overlap and fringe capacitance on each side of a 145 um switch than its
   fingers as separate devices, and the rf bench at tt read 6.64 deg of
   untrimmed RMS against 5.27 deg. The fingers are now merged by m, which
   gives the per-finger figures exactly.

Model fault stopped at the netlist match
   The model fault entered bit180's centre capacitor as 9.76 um for 7.96 um
   in ``cir/bit180.sp``, where the model reads its sizes. signoff holds a
   project's extracted netlist to the schematic, so with the merged netlist
   the patched schematic no longer matched and the model bench gave no
   value ("not an extraction of this cell") instead of a figure. The fault
   is now ``centre_cap_copy`` in ``model/bit180.va``, where the centre
   capacitor's line takes the end capacitors' size (side_lpa for side_lpm),
   rebuilt by ``make model``. On a patched copy at tt
   (``signoff sim signoff/meishift.toml model --corner tt``) it gave
   model.delta_rms_deg of 4.88 deg against 1.5 deg, and moved the chosen
   bit180 code from 011 to 110.

Extraction read its own product
   ``signoff extract`` reads the whole configuration, so on a clean clone it
   stopped on the merged netlist that it is needed to make. ``make extract``
   now passes ``-D core_netlist=``, which leaves the configuration without
   its own extracted netlist for that command.

Resonant bits matched alone to -16 dB
   Solving each tee alone with its rev A sizes and new inductors reached
   -12.8 dB (bit45) and -14.4 dB (bit22), and a search over the sizes too
   reached -12.6 and -14.1 dB with the step held within 1 deg at tt. Each
   port carries 35 to 45 fF that the sizes do not reach, and in the shifted
   state both ports' capacitance sits on one node across Ron. A series
   inductor at one port alone gave no gain (-13.5 and -12.6 dB). With a
   series inductor at both ports, outside the DC blocks at rf_in and
   rf_out, both bits reach -16 dB at every corner (Resonant bits alone).

Corner compensation of bit45 by M1
   Without port inductors, bit45's step moved at least 4.5 deg from tt to a
   corner at rev A's match of -11 dB, whatever the sizes: widening M1 to 45
   to 60 fingers held it within 2.2 deg but dragged the shifted state's
   match to -7 dB, and the cap corner moved the step only 0.5 deg, the
   other way from the ideal tee, so there was no cap shift for Ron to
   offset. A first cut on these lines (M1 52.5 um, M2 42.5 um, C1 7.93 um)
   was drawn, signed off on the core and kept bit45 5.0 deg low at ss_cold.
   The port inductors take up the junctions of a 102.5 um M1, whose step
   then moves at most 1.3 deg.

Resonant bits alone in rev A's cascade
   The first cut with inductors solved for each tee alone missed
   phase_rms_tt (6.19 deg against 5.6 deg at tt), because rev A's resonant
   bits had been fitted to offset part of bit90's slope, and its inductors
   were re-fitted to the macro. With port inductors the values alone give
   4.10 deg at tt, but the nominal part then chooses trims 000 and 010, at
   the end of trim180's range. The eight inductors are re-fitted with a
   penalty unless the codes 011 and 001 beat the end codes at tt, which
   moved them by 2 to 10% and brought the nominal part to 010 and 001.

Planted capacitor against a trim table with two valleys
   ``tests/test_model.py::test_a_planted_capacitor_moves_the_chosen_code``
   fails on commit b77d681: with bit180's centre capacitor at 7.5 um the
   model chooses 000 and 010, at 7.96 um 010 and 001, and at 8.4 um 000
   and 001, so the smaller capacitor does not take more trim180. The
   transistors' table at tt has two valleys within 0.03 deg of each other,
   trim90 at 001 with trim180 at 001 to 100, and trim90 at 010 with
   trim180 at 000, and the planted copy falls into the other one. A re-fit
   of the resonant bits' inductors with a 20-fold penalty on the second
   valley left them 0.01 deg apart, so this is left open for the trim
   banks of bits 180 and 90, which rev B centres on the nominal part with
   two steps either way.

Shunt capacitor of bit45 on the bypass bus
   With bit45's M1 now longer than its M2, the larger C1 placed under M2's
   bus reached M1's upper bus: its Metal5 bottom plate shorted n3 to vss
   (LVS) and its top plate broke TM1.b. The shunt capacitor now hangs 2.6 um
   below the deeper of the two switches. Odd capacitor sides (6.255 and
   7.925 um) put the PCell off the 5 nm grid, so the sides are whole
   multiples of 10 nm.

Run totals counted twice
   ngspice's rusage adds each transient to the totals of those before it.
   The first reader took each report as one transient's own count, which
   would have counted the compress deck's early transients up to 16 times. ``measure.run_cost`` now takes the last report
   and fails unless the totals grow from one transient to the next.

Hand-off kick from the start-up divider
   When the start-up divider let go, its pmos turned off about 0.4 ns before
   its nmos, and the bottom half alone pulled 43 fC out of mid, 5.2 to 6.8 mV
   over the whole island capacitance, which the steady divider put back with
   175 ns (see Start-up hand-off). ready rose 28 to 35 ns before the bias had
   settled at ss, and the bench read +7 ns against a final value taken while
   the tail still moved. The divider now meets mid through a pass switch
   that opens before either rail switch.

Gate resistors alone made the kick larger
   The first tries ran on a trial deck, not kept, with the schematic core and
   its inductors, the sequencer's two driver cells (nand4_1 on sink, o21ai_1
   on boost_n) driven with 150 ps edges, and mid read 25 ns after the hand-off
   against the steady divider's own value. With rppd of about 5, 10 and
   20 kohm on both rail gates mid read -0.81%, -0.92% and -1.39% at tt,
   against -0.82% without: slower edges let one half of the divider hang on
   mid for longer.

Smaller start-up switches
   Both rail switches at 10 um left mid within 0.04% at tt on the trial deck,
   because the small gates follow their drivers closely. The switches'
   resistance was then 4% of the divider, and its ratio moved from -0.27% at
   ss_cold to +0.81% at ff_hot against the steady divider. With the sink
   driver's input edge at 0.6 ns instead of 150 ps, the hand-off moved mid by
   -1.29% instead of -0.10% (-2.03% with the full-size switches), so the fix
   rested on the driver cells.

Pass switch on 1.5 kohm units
   The first pass switch (5 um, commit a4775d8) cut the step to 1.0 to
   1.3 mV, but its resistance slowed the start-up divider, and mid was still
   1.0% (tt) to 1.9% (ss_hot) low from the Apply kick at the hand-off. The
   ready margin was -12.0 ns at ss_cold, and at ss_hot mid moved 0.148 mV in
   the last 40 ns, over the 0.142 mV allowed. The units are now 1 kohm, the
   pass switch 10 um with a half-size dummy on boost_n, and the pmos 33 um.

bit180 solved alone broke the macro's match
   bit180 solved alone (above) matched -20 dB at tt, but the macro's S11
   went from -10.4 to -8.30 dB at tt, because rev A's cascade met its match
   by cancelling bit180's reflection against bit90's. The inductors of both
   two-path bits were re-solved together against bit180's own targets and
   the macro's match, which costs bit180 1.5 dB of its own match at tt. The
   first joint solution (304, 432 and 522 pH for bit180, 408, 671 and
   418 pH for bit90) put the nominal part's best codes at 110 and 011 on the
   transistors and 101 and 100 on the model, and on two of six samples at
   tt the model's codes were 0.15 deg worse than 100 and 100 (trim_gain).
   The chosen solution has its best codes at 100 and 101 on the model (011
   and 101 on the transistors), 0.9 deg better than 100 and 100.

bit90 cannot be matched alone in its two-path form
   bit90 matches -5.5 dB alone and its step slopes by 14 deg over the band,
   and four attempts did not bring it to its targets. In the reference state
   the off high-pass arm loads each common node through the off switch
   (about 0.43 fF/um through the comb and the floating gate) in series with
   the shunt inductor, which reads as 70 to 90 fF at 16.8 GHz and grows with
   frequency, while the off low-pass arm loads it by about 25 fF in the
   shifted state. The low-pass state then becomes a longer, high-Q ladder,
   whose extra delay is the slope and whose circulating current costs loss
   in Ron and in the inductors' Q of 12. A 90 deg step needs little
   low-pass capacitance, so the arm cannot absorb this load as bit180's
   does.

   - The inductors and extra capacitance at bit90's pins, on the rev A core
     at the five corners: at best -9.0 dB of match, step errors of +6.5,
     -2.3 and +4.2 deg at tt, and 4.6 against 2.9 dB of loss.
   - Switch widths, capacitors and inductors re-sized on the lumped model
     (least squares from 14 starts and differential evolution, eight
     sizes): -18 dB of match only with low-pass switches of 40 to 60 um,
     whose reference state loses 5.8 to 6.2 dB against 2.5 dB, with steps
     still 3 to 4 deg off at the band edges. With equal 100 um switches the
     best was -12.5 dB and +-4 deg.
   - The low-pass arm without its coils, so that the port inductors are its
     series arms: +8 deg of flat offset and 1 dB between the states.
   - A narrow high-pass pair: 40 um high-pass and 97.5 um low-pass
     switches, 3 fF end capacitors and 506, 996 and 578 pH, drawn and
     extracted. Alone it matched -13.3 dB at tt and -11.6 dB at worst
     (ss_hot), its step erred by -1.6, +0.1 and +2.2 deg at tt and moved by
     less than 0.5 deg at 16.8 GHz over the corners, and its states lost
     3.69 and 3.89 dB at tt (rev A 3.72 and 3.92). The macro's phase RMS at
     tt fell to 2.7 deg in the nodal figures, but its S22 rose to -8.3 dB
     at tt and -8.2 dB at ff_cold (state 1100 at 15.3 GHz), where bit45's
     reference-state reflection (-11.4 dB, flat over the band) adds to
     bit90's in phase. No choice of the bit180 and bit90 inductors, the
     output port inductor of bit90 on its own included, brought it under
     -8.6 dB.

   bit90 kept its rev A core, with its inductors re-solved with bit180's
   (above), until bits 45 and 22.5 matched -16 dB alone. It is now drawn
   with a narrow high-pass pair (bit90 with a narrow high-pass pair, under
   Two-path bits alone), which still matches only -12.2 dB at worst.
   Meeting -16 dB with bit90's loss needs a switch with less off
   capacitance, or another form of 90 deg bit.

Joint re-solve of the two-path inductors on the narrow high-pass pair
   With bit90's first narrow drawing, the six inductors of bits 180 and 90
   re-solved against the macro (``python3 -m meishift.centre
   build/extracted/meishift_core_merged.spice --solve
   l90_port,l90_hp,l90_lp,l180_port,l180_hp,l180_lp``) lowered the nodal
   phase RMS from 2.66 to 2.39 deg at tt and from 4.01 to 3.07 deg at
   ss_cold. They moved l180_hp from 429 to 519 pH and l90_port from 509 to
   609 pH, which takes both bits off their own solutions alone, and the
   macro's match at tt rose from -13.1 to -11.8 dB. The macro's rows are
   met with the inductors solved alone, so the bit180 inductors were kept
   and bit90's were solved for the bit alone.

bit45's inductors solved alone moved the trim off its gain
   In the merged design bit45 alone matched -15.99 dB at ss_hot.
   ``python3 -m meishift.alone build/extracted/meishift_core_merged.spice
   --bit bit45 --solve l45_pa,l45_pb`` gave 320 and 367 pH and -17.6 dB or
   better at every corner, but the nominal part's codes moved to 100 and
   100, and at tt three of six samples then chose codes that were worse on
   the transistors than no trim (trim_gain +0.18 deg, ``signoff sim
   signoff/meishift.toml rf --corner tt``). Moving the two inductors a fifth
   of the way (302 and 397 pH) gives -16.5 dB at every corner, keeps the
   codes at 011 and 100 with trim_gain -0.20 to 0 deg at tt, and was kept.

Bits alone moved with the DC blocks
   After the re-order, with the old order's inductors, the model bench at tt
   (commit e2cc513) gave bit180 -12.61 dB alone and 3.68 deg of step error,
   bit22 -13.65 dB and a 0.42 dB loss balance, bit45 -11.87 dB and 2.99 deg,
   bit90 -10.85 dB and 3.41 deg, and the nominal part chose trim180 000, at
   the end of its bank. The DC block, its island pin and the pin's feed had
   moved from the tees' outer ports to the two-path bits', so every bit's
   port sections saw a different load. Each bit's inductors were solved
   again alone (see Bit order).

Tees solved alone lost their loss balance
   The first solve of the tees alone (meishift.alone's search with its
   default weights) matched bit22 -16.9 dB and bit45 -18.1 dB at worst, but
   left their two states 0.49 and 0.53 dB apart at tt, against 0.4 dB (model
   bench at tt on commit f6c4496). Their reference states lost 0.96 and
   0.99 dB against 1.33 and 1.42 dB in the old order, while the shifted
   states barely moved, and the balance past 0.3 dB weighed little against
   the match in the residuals. ``--balance-weight 200`` holds it at 0.33 and
   0.32 dB, for a match of -16.15 dB (bit22, ss_cold) and -16.16 dB (bit45,
   ff_cold) at worst, and was kept.

bit90's output match at rf_out
   With bit90's inductors solved alone (commit eb79f3b) the macro's S22 was
   -9.16 dB at ss_cold (rf bench), 0.16 dB inside the -9 dB limit, because
   bit90 alone matched only -10.05 dB in its high-pass state on the side of
   the DC block. Holding its step more loosely in the same search (0.5, 2
   and 5 deg of weight) moved the nodal S22 by under 0.1 dB, and bit45's port
   and series inductors searched for the macro's S22 left it at -9.17 dB.
   bit90's three inductors solved for the macro's output match with its own
   step held within 2 deg at tt (``--output-match``) give -10.02 dB at worst
   (ff_cold) in the rf bench, and bit90 alone -10.70 dB at worst.

The re-solve after the collector redraw left the trim on a tie
   With the inductors of every bit solved alone on the core with the
   collectors off the active area, l180_lp came out at 596 pH, and the
   transistors' table at tt was flat along trim180 between 011 and 100. The
   model chose 011 and the transistors 100, which is the untrimmed code, so
   trim_gain was missed on all six samples at tt (+0.001 to +0.092 deg,
   ``signoff sim signoff/meishift.toml rf --corner tt -j 2``). l180_lp at
   610 pH moves the valley to 010 on both, and the trim then gains 0.62 to
   0.71 deg on every sample. See Switch collectors off the active area.

Cascade of the bits alone over budget on the merged core
   On the merged core with its inductors solved again alone (model bench at
   ss_cold, before commit 8dab0d4), the order 180, 22.5, 45, 90 gave 5.02 deg
   against 5.0, because bit22 alone now loses 3.5 deg at ss_cold and sat
   next to bit180, which loses 1.6 deg. Swapping the two tees gives 4.18 deg
   at ss_cold, the worst of the five corners (Merged core and the tees
   swapped).
