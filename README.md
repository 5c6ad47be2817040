# meishift

meishift is a 4-bit passive phase shifter for the element channel of a Ku-band
phased-array receiver, built as a hard macro on IHP SG13G2 for 1.14 to 1.26 V
and -40 to 85 C. Four switched high-pass/low-pass sections in cascade give
sixteen states in 22.5 degree steps across 15.3 to 18.3 GHz. The low-pass path
is the reference state of every bit. A small sequencer brings the switch bias
up, holds the reference state until the bias has settled, then applies the
latched code and raises `ready`.

```
          Cblk                                                   Cblk
rf_in ---||--- bit180 --- bit45 --- bit22 --- bit90 ---||--- rf_out
                 |         |          |         |
                 +---------+----------+---------+---- mid-bias (0.3 V), through rppd
                                                         |
code[3:0], trim180, trim90 --> meishift_ctrl --> gates   midbias (steady and start-up dividers)
en, clk ---------------------------^        \--> ready
```

The switches are sg13_lv_nmos devices whose channels sit at a mid-bias of
vdd/4, so the on-state drive is 0.9 V and the off-state -0.3 V. Their gates are
fed through 21 kohm rppd resistors and float at RF. The 180 and 90 degree bits
are full two-path sections with an SPDT at each end, and the 45 and 22.5
degree bits are tees whose shunt branch holds a parallel L2-C2 tank in series
with C1. Every bit has a series inductor at each of its ports, which turns
the junction load of its port nodes into a short section of line. Inductors
are lumped models with a Q of 12, placed outside the drawn core.

Each bit is designed alone, as a two-port between 50 ohm ports cut from the
extracted core with its own inductors, leads and tracks, so that the
cascade's error is close to the sum of the bits' own errors rather than a
cancellation between them (rev B). Bits 22.5 and 45 match -16.3 dB or better
alone at every corner. bit180 matches -16 dB but at ss_hot, ff_cold and
ff_hot (-15.1 dB at worst), and bit90, drawn as a narrow high-pass pair and
matched for the macro's output at rf_out, -10.8 dB; both are on
`signoff/pending`. The bits run 180, 45, 22.5, 90 from rf_in, the order with
the lowest cascade of the bits alone over the five corners that keeps
bit180 on the input DC block. Each switch has its drain and source
collectors and their via stacks off the active area. The
start-up divider of the mid-bias block meets the mid-bias through a pass
switch, so its hand-off leaves no charge kick, and the function bench reads
every settling time against the settled bias.

The core (every switch, capacitor and rppd of the four bits, both DC blocks
and the mid-bias block) is drawn by `layout/meishift_core.py` from the kit's
PCells and passes the kit's DRC and LVS. Every figure of the macro below is
simulated on its extraction, with the series tracks that the layout script
reports added outside it. The sign-off simulates that extraction with the
fingers of each switch merged into one device by m (`make merged`,
`meishift/merge_fingers.py`), which gives the same figures as one device a
finger at a fraction of the cost.

![layout of meishift_core](doc/meishift_core_layout.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm, DC-blocked inside |
| code[3:0] | in | phase code, bit 3 is 180 deg |
| en | in | high for active, low for power-down; must be low while vdd ramps |
| trim180[2:0], trim90[2:0] | in | static capacitor trim, chosen once per part at tt on the bit models (011 and 011 on a typical part) |
| clk | in | 100 MHz |
| ready | out | phase state equals the latched code |
| vdd, vss | supply | 1.2 V nominal, 0 V substrate |

## Results

Every figure below comes from one `signoff run` of each configuration in
`bash .ci/run` on a clean clone of commit 9dc6a77, rev B with its bits in
the order 180, 45, 22.5, 90 and its switch collectors off the active area.
The rf, function, compress and model figures are simulated on the extracted
layout of meishift_core, with each switch's fingers merged, and with the
inductors, their estimated leads and the core's series tracks outside it,
at the five corners tt, ss_cold, ss_hot, ff_cold and ff_hot, and the rf rows
with six fixed-seed mismatch samples a corner. signoff labels the function
and compress runs "schematic" because the sequencer's standard cells are
the kit's transistor netlists, while the core in them is the extracted one.
Every transistor figure uses the kit's default form of the sg13_lv_nmos
model (rfmode=0). With its RF form (rfmode=1) on the switches, the
worst-state loss at 16.8 GHz exceeds the specification's 13 dB at the slow
corners.
The trim codes are chosen on the bit models at tt for each part (011 and 011
on the nominal part, 010 or 011 and 011 on the samples) and held at every
corner. The worst case is given with where it occurred. The datasheet is
`doc/datasheet.rst`, whose performance section still holds rev A's figures.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| RMS phase error, 16 states, 15.3 to 18.3 GHz, after trim | 9 deg | 4.48 deg | ss_cold sample 6 | met |
| RMS phase error before trim (reported) | none | 4.18 deg | ff_cold sample 4 | measured |
| Insertion loss, worst state, 16.8 GHz | 13 dB | 11.82 dB (11.84 dB on a sample) | ss_hot | met |
| Insertion loss, worst state, 15.3 to 18.3 GHz (reported) | none | 12.44 dB | ss_cold | measured |
| RMS gain error across states, 16.8 GHz | 1.0 dB | 0.33 dB (0.34 dB on a sample) | ss_hot | met |
| S11, all states, band | -9 dB | -12.24 dB (-12.13 dB on a sample) | ff_hot | met |
| S22, all states, band | -9 dB | -10.58 dB (-10.57 dB on a sample) | ss_cold | met |
| Wake-up to 2% of the settled value (row at ss_cold) | 200 ns | 99.9 ns | ss_cold | met |
| Active supply current (row at tt) | 40 uA | 22.8 uA | tt | met |
| Power-down current, code latched, clock running (row at ff_hot) | 2 uA | 0.76 uA | ff_hot | met |
| Whole macro, phase of each applied code against an applied 0000 | 11.25 deg | 7.49 deg (1.19 deg at tt) | ss_cold | met |
| Ready after bias, islands and gates settle, against their settled values (margin) | 0 ns | 21.5 ns | ss_hot | met |
| Power-down level on gates and channels | 10 mV | 0.18 mV | ss_hot | met |
| Model against transistors, per-state phase | 1.5 deg | 0.65 deg | ff_cold | met |
| RMS phase error after trim at tt (stretch) | 5.6 deg | 1.76 deg | tt | met |
| Phase shift from -30 to 0 dBm (stretch) | 1 deg | 0.45 deg | ss_cold | met |
| Sequencer bench on RTL (two count sets) and flow netlist: failures, reset unknowns | 0 | 0 | Icarus | met |
| Sequencer flow: setup and hold slack, slow and fast Liberty, 5% derate | 0 ns | 5.40 and 0.11 ns | OpenROAD | met |
| Sequencer flow: detailed-route violations | 0 | 0 | OpenROAD | met |
| Trim never worse than no trim at tt (project row, six samples) | 0 deg | -0.47 deg | tt sample 5 | met |
| bit22 and bit45 alone, worst match (project rows) | -16 dB | -16.38 and -17.30 dB | ss_cold | met |
| bit22, bit45 and bit180 alone at tt: step error, loss balance (project rows) | 1.5 deg, 0.4 dB | 1.29 deg, 0.33 dB | tt | met |
| Cascade of the bits alone, tt trims held (project row) | 5.0 deg | 4.18 deg | ss_cold | met |
| Band edge over band centre, RMS phase error at tt (project row, six samples) | 1.0 deg | 0.86 deg | tt sample 2 | met |
| Trim span either way of the bit's error at tt (project rows) | 2 steps | 2.75 steps (trim180) | tt | met |
| Drawn core: DRC, LVS, extraction, loss on the extracted core | 13 dB | 11.82 dB | ss_hot | SIGNOFF PASS |

Both configurations end SIGNOFF PASS, and both planted circuit faults, the
model fault, the layout fault and the logic fault are caught. Rev B's own
design targets that are not met yet are on `signoff/pending`: bit180 alone
(-15.06 dB at ff_cold) and bit90 alone (-10.8 dB) against -16 dB, the loss
at ss (11.82 dB against the 10.8 dB allocated for six bits), the records
other than `make crossed`, and the six-bit macro. S22 (-10.58 dB at worst)
is short of the -12 dB aimed at for rev B, because bit90 sits at rf_out.
That CI run took 578 s on 8 cores, and the two sign-off runs 53.8
CPU-minutes together, against a budget of 90.

## Set-up

The machine needs ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module
in `$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off
command `signoff`. Two commands do all the set-up and work:

```
make          # installs the Python packages, maps the sequencer, compiles the bit models, draws and extracts the core, runs the 16 states at tt and ss_cold
make -j4 test # unit tests, then signoff run on every configuration in signoff/
```

`make` prints the table of the 16 states at 16.8 GHz on the extracted core
at tt and ss_cold with the trims chosen at tt on the model, and writes the
plots `doc/phase_loss.png` and `doc/match.png`, which are committed as
generated by `benches/states.py`. The datasheet is `doc/datasheet.rst`. CI runs `bash .ci/run`,
which also prints the open items of `signoff/pending` and, at the end, the
wall and CPU time of the unit tests and of each configuration's sign-off
run.

Records too long for CI are make targets: `make trim-map` (the nominal
part's RMS phase error at every trim pair and corner, on the model),
`make wideband` (14 to 20 GHz on the model), `make trim-stats` (the codes of
30 samples chosen on the model and by the transistors), `make mismatch` (30
samples at tt and ss_hot on the rf bench), `make crossed` and
`make crossed-function` (the short benches and the function bench at six
crossed corners, configured in `crossed/crossed.toml`), and `make centre`
(the inductors re-solved against the extracted core by
`meishift/centre.py`). Their results are in `doc/design_notes.rst`, and
`doc/trim_map.png` and `doc/model_wideband.png` are committed as generated
by `benches/records.py`. `make flow` runs the stock OpenROAD flow on the
sequencer into `build/flow`.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run the tests. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending` with its reason.

Each configuration plants faults in a copy of the project, as patches in
`tests/faults/`, and each must make its row or check fail.

| Fault | Where | Slip | Caught by |
|---|---|---|---|
| port_inductor_slip | cir/meishift_rf.sp | bit90's port inductors entered as 59.3 pH for 593 pH | s22 |
| lead_cap_slip | cir/meishift_rf.sp | every inductor's first lead capacitance entered as 51 fF for 15 fF; the bit models read the same line | s11 |
| centre_cap_copy | model/bit180.va | the low-pass centre capacitor of the bit180 model given the end capacitors' size | model |
| ready_unmasked | rtl/meishift_ctrl.sv | ready not masked while the code register moves | logic |
| hpm_stub_open | layout/meishift_core.py | the high-pass centre stub of bits 180 and 90 starts on TopMetal1 and misses the capacitors' plate | LVS (meishift_core) |

## Files

| Path | Contents |
|---|---|
| cir/ | one block a file, hand-written SPICE |
| model/ | Verilog-A model of each bit and of the DC blocks, compiled by OpenVAF into build/model |
| rtl/meishift_ctrl.sv | sequencer, code register and clock gating |
| flow/ | stock OpenROAD flow of the sequencer: configuration, constraints and the script that reads its figures |
| syn/ | Yosys mapping of the sequencer to sg13g2 cells, written as SPICE into build/ |
| layout/ | klayout.db script of the drawn core, and its picture |
| benches/ | testbenches: rf and model (commands), function, compress, rfsw, midbias (decks), records and plots |
| meishift/ | measurement code, lumped network model, element solver, the core-admittance re-solve, the bit models' fits and trim search, and the finger merge of the extracted core |
| crossed/ | configuration of the crossed corners, outside CI |
| tb/ | Icarus testbench of the sequencer, run on the RTL and on the flow's netlist |
| signoff/ | configurations of the macro and the drawn core, locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
