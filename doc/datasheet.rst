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
   rf_in ---||--- bit180 --- bit45 --- bit22 --- bit90 ---||--- rf_out
                    |         |          |         |
                    +---------+----------+---------+---- mid-bias, through rppd
                                                            |
   code[3:0], trim180, trim90 --> meishift_ctrl --> gates   midbias (steady and start-up dividers)
   en, clk ---------------------------^        \--> ready

The 180 and 90 degree bits are full two-path sections with an SPDT at each
end. The 45 and 22.5 degree bits are tees whose shunt branch holds an L2-C2
tank in series with C1. Every bit has a series inductor at each port. The
fourteen inductors are lumped models with a Q of 12, placed outside the
drawn core, which holds every switch, capacitor and rppd and the mid-bias
block on 443 by 182 um.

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
states and the band. A nominal part gets 011 on trim180 and 011 on trim90
(``signoff sim signoff/meishift.toml rf --corner tt`` on commit cd14d93). The
trim statistics of ``make trim-stats`` are those of rev A and have not been
run again.
``benches/rf.py`` (``trim_search``) holds the procedure.

Sequencer timing
----------------

Times are clock periods of 10 ns after en rises, from the RTL
(``rtl/meishift_ctrl.sv``). Each event follows the clock edge, so it lands
up to one period earlier than the table's time, depending on when en rises
against the clock.

.. list-table::
   :header-rows: 1

   * - Event
     - Clock
     - Time
   * - en rises
     - 0
     - 0 ns
   * - the synchroniser releases the counter, both dividers start and every
       low-pass switch turns on (the reference state)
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
latched code. With a steady code no flop is clocked. The plot shows the
wake-up at ss_cold from the function bench (``signoff sim
signoff/meishift.toml function --corner ss_cold``, extracted core with the
sequencer as transistors) with the settled value of the mid-bias, its 2%
band and ready.

.. image:: wakeup.png

Performance
-----------

The figures of this section are those of rev A, before each bit was
designed alone, and rev B's are in the README until this section is
redone. Every figure below comes from ``signoff run signoff/meishift.toml`` in one
run of ``bash .ci/run`` on a clean clone of commit 1c78a68, at the five
corners of the table after it, with six fixed-seed mismatch samples a corner
where the row names samples. "Extracted" means the drawn core's extraction,
with each switch's fingers merged into one device by m, and the inductors,
their leads and the core's series tracks outside it. Every transistor
figure uses the kit's default form of the sg13_lv_nmos model (rfmode=0).
With its RF form (rfmode=1) on the switches, the worst-state loss at
16.8 GHz exceeds the specification's 13 dB at the slow corners. The
function, wake-up and current rows simulate that core with the sequencer
mapped to the kit's cells as transistors. The trim codes are 011 and 010,
chosen at tt and held.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - Worst
     - Source
   * - RMS phase error, 16 states, 15.3 to 18.3 GHz, after trim
     - 9 deg
     - 4.40 deg
     - 7.34 deg (ss_cold sample 2)
     - extracted
   * - RMS phase error before trim
     - none
     - 5.27 deg
     - 6.29 deg (ss_cold sample 3)
     - extracted
   * - Insertion loss, worst state, 16.8 GHz
     - 13 dB
     - 11.11 dB
     - 12.02 dB (ss_cold sample 3)
     - extracted
   * - Insertion loss, worst state, 15.3 to 18.3 GHz (reported)
     - none
     - 12.96 dB (1111 at 18.3 GHz)
     - 14.11 dB (ss_hot, 1111 at 18.3 GHz)
     - extracted
   * - RMS gain error across states, 16.8 GHz
     - 1.0 dB
     - 0.78 dB
     - 0.90 dB (ff_hot sample 2)
     - extracted
   * - S11, all states, band
     - -9 dB
     - -10.66 dB
     - -10.28 dB (ff_cold sample 2)
     - extracted
   * - S22, all states, band
     - -9 dB
     - -11.41 dB
     - -10.51 dB (ff_cold sample 6)
     - extracted
   * - Phase of each applied code against its ideal step, 16.8 GHz
     - 11.25 deg
     - 5.44 deg
     - 7.81 deg (ss_cold)
     - extracted, with the sequencer
   * - Wake-up, en to mid-bias and every gate within 2%
     - 200 ns
     -
     - 127.5 ns (ss_cold, the row's corner)
     - extracted, with the sequencer
   * - Margin from the last node within 2% to ready
     - 0 ns
     - 7.65 ns
     - 6.71 ns (ff_hot)
     - extracted, with the sequencer
   * - Active supply current
     - 40 uA
     - 22.8 uA (the row's corner)
     -
     - extracted, with the sequencer
   * - Power-down current, code latched, clock running
     - 2 uA
     -
     - 0.79 uA (ff_hot, the row's corner)
     - extracted, with the sequencer
   * - Largest gate or channel voltage in power-down
     - 10 mV
     - 0.54 mV
     - 1.50 mV (ss_hot)
     - extracted, with the sequencer
   * - S21 phase shift from -30 to 0 dBm
     - 1 deg (goal)
     - 0.87 deg
     - 0.94 deg (ss_hot)
     - extracted
   * - Model against transistors, RMS of the per-state phase difference
     - 1.5 deg
     - 0.33 deg
     - 0.42 deg (ff_cold)
     - model against extracted
   * - Sequencer bench failures and unknown outputs after reset
     - 0
     - 0
     -
     - RTL and flow netlist, Icarus
   * - Setup and hold slack, slow and fast Liberty, 5% derate
     - 0 ns
     - 5.40 and 0.11 ns
     -
     - OpenROAD, routed sequencer
   * - Detailed-route violations
     - 0
     - 0
     -
     - OpenROAD, routed sequencer

The trim codes are held from tt, so at the slow corners the RMS phase error
after trim (7.34 deg) exceeds the error with both banks at 100 (6.29 deg).
At tt the trim takes 0.83 to 1.00 deg off the error on every sample. Loss
rises towards the top of the band at every corner, and the worst state over
the band is 1111 at 18.3 GHz, 1.4 to 2.1 dB above the worst loss at
16.8 GHz.

The phase of each applied code is read in tone windows that start their fit
after the RF path's ring-down. In rev A the reference window was taken
during wake-up, before Apply, and read about 0.5 deg at tt and 1.2 deg at
ss_cold off a settled state 0000, so every code carried that offset. The
function bench now applies 0000 after ready as its reference, like any
other code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold, ss_hot
     - slow
     - 1.14 V
     - -40 C, 85 C
     - resistors and capacitors at their upper corner
   * - ff_cold, ff_hot
     - fast
     - 1.26 V
     - -40 C, 85 C
     - resistors and capacitors at their lower corner

The phase error of each state against its ideal step, the loss of each
state and of the worst one (black) and the worst-state match at tt and
ss_cold come from ``make states`` (extracted, fingers merged, nominal part,
trims 011 and 010).

.. image:: phase_loss.png

.. image:: match.png

Bit models
----------

``model/`` holds a Verilog-A module of each bit and of the DC blocks,
compiled by OpenVAF (``make model``). Each bit takes its sizes from the
SPICE netlists and its switch, cap_cmim and rppd figures from simulations of
the kit's devices at the corner, and the drawn core's wiring capacitance
from the extracted netlist (``meishift/model.py``). The state and trim
inputs are voltages like the core's control lines. The model runs the 16
states over the band in a fraction of a second, and is the basis of the
trim codes, the trim map and the wide-band sweep below, both from the model
of the nominal part with its tt codes (``make trim-map``, ``make wideband``).
Past 18.3 GHz the RMS phase error rises quickly, to 8.8 deg at 18.8 GHz at
tt.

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
