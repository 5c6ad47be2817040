meishift datasheet
==================

meishift is a 4-bit passive phase shifter for 15.3 to 18.3 GHz, built as a
hard macro on IHP SG13G2 for the element channel of a Ku-band phased-array
receiver. Four switched high-pass/low-pass sections in cascade give sixteen
states in 22.5 degree steps. The low-pass path is the reference state of
every bit. The switches are sg13_lv_nmos devices on a mid-bias of vdd/4, fed
through rppd resistors, and a small sequencer brings the bias up, holds the
reference state until it has settled, then applies the latched code and
raises ``ready``. The macro draws no current from the RF path, and 23 uA
from vdd in Active.

.. code-block:: text

             Cblk                                                   Cblk
   rf_in ---||--- bit22 --- bit180 --- bit90 --- bit45 ---||--- rf_out
                    |         |          |         |
                    +---------+----------+---------+---- mid-bias, through rppd
                                                            |
   code[3:0], trim180, trim90 --> meishift_ctrl --> gates   midbias (steady and start-up dividers)
   en, clk ---------------------------^        \--> ready

The 180 and 90 degree bits are full two-path sections with an SPDT at each
end and a series inductor at each port. The 45 and 22.5 degree bits are tees
whose shunt branch holds an L2-C2 tank in series with C1. The ten inductors
are lumped models with a Q of 12, placed outside the drawn core, which holds
every switch, capacitor and rppd and the mid-bias block on 480 by 182 um.

.. image:: meishift_core_layout.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in, rf_out
     - RF
     - 50 ohm, DC-blocked inside by 2 pF
   * - code[3:0]
     - in
     - phase code, bit 3 is 180 deg and bit 0 is 22.5 deg. The S21 phase of
       a code leads that of 0000 by 22.5 deg times the code
   * - en
     - in
     - high for Active, low for power-down; low while vdd ramps
   * - trim180[2:0], trim90[2:0]
     - in
     - static capacitor trim of the 180 and 90 degree bits, chosen once per
       part
   * - clk
     - in
     - 100 MHz
   * - ready
     - out
     - high when the phase state equals the latched code and the bias has
       settled
   * - vdd, vss
     - supply
     - 1.2 V nominal, 0 V substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - clk
     - 100 MHz, from the bench
   * - RF input level
     - up to 0 dBm
   * - en at power-up
     - low until vdd is within its range

en must be low while vdd ramps. en low clears the synchroniser, the counter
and ready asynchronously, so the sequencer starts from a known state
whatever vdd did before. The latched code is kept through power-down, and
every switch gate and channel is held at 0 V.

Trim codes
----------

The trim pins set two 3-bit binary banks of 4.9 fF unit capacitors, one on
the low-pass centre node of each of the 180 and 90 degree bits. The codes are
chosen once per part at typical and 27 C and then held at every corner. They
are chosen on the Verilog-A bit models (``model/``): each bit of the part is
taken alone, the models' capacitor and switch scales are fitted to it, and
both banks are searched together for the least RMS phase error over the 16
states and the band. A nominal part gets 011 on trim180 and 010 on trim90,
and so did each of 30 mismatch samples at tt. ``benches/rf.py``
(``trim_search``) holds the procedure.

Sequencer timing
----------------

Times are clock periods of 10 ns after en rises, from the RTL
(``rtl/meishift_ctrl.sv``).

.. list-table::
   :header-rows: 1

   * - Event
     - Clock
     - Time
   * - en rises, both dividers and the reference state (every low-pass
       switch on) start
     - 0
     - 0 ns
   * - synchroniser releases the counter
     - 2
     - 20 ns
   * - the latched code is applied
     - 9
     - 90 ns
   * - the start-up divider lets go
     - 13
     - 130 ns
   * - ready rises
     - 15
     - 150 ns
   * - after a code change in Active, ready falls one clock-to-Q after the
       edge that latches the new code
     - latch edge
     -
   * - ready rises again, after 4 clocks with the start-up divider and one
       with the steady divider alone
     - latch edge + 5
     - 50 ns later

The clock reaches only one AND gate with en and one clock gate, which opens
during wake-up, after a code change and while the code pin differs from the
latched code. With a steady code no flop is clocked.

.. image:: wakeup.png

Bit models
----------

``model/`` holds a Verilog-A module of each bit and of the DC blocks,
compiled by OpenVAF (``make model``). Each bit takes its sizes from the
SPICE netlists and its switch, cap_cmim and rppd figures from simulations of
the kit's devices at the corner, and the drawn core's wiring capacitance
from the extracted netlist (``meishift/model.py``). The state and trim
inputs are voltages like the core's control lines. The model runs the 16
states over the band in a fraction of a second, and is the basis of the
trim codes, the trim map and the wide-band sweep below.

.. image:: trim_map.png

.. image:: model_wideband.png

Sequencer implementation
------------------------

The sequencer (``rtl/meishift_ctrl.sv``) goes through the stock OpenROAD
flow on the kit's standard cells with slow and fast Liberty and a 5%
derate (``make flow``). It occupies 1923 um2 of cells, with 5.40 ns of setup
slack and 0.11 ns of hold slack at 100 MHz and no routing violation. With a
steady code it draws 2.1 uW from vdd, by OpenROAD's power report on typical
Liberty.
