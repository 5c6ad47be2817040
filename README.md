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
rf_in ---||--- bit22 --- bit180 --- bit90 --- bit45 ---||--- rf_out
                 |         |          |         |
                 +---------+----------+---------+---- mid-bias (0.3 V), through rppd
                                                         |
code[3:0], trim180, trim90 --> meishift_ctrl --> gates   midbias (steady and start-up dividers)
en, clk ---------------------------^        \--> ready
```

The switches are sg13_lv_nmos devices whose channels sit at a mid-bias of
vdd/4, so the on-state drive is 0.9 V and the off-state -0.3 V. Their gates are
fed through 21 kohm rppd resistors and float at RF. The 180 and 90 degree bits
are full two-path sections with an SPDT at each end. A series inductor at each
port of these two bits turns the junction load of the common node into a
short section of line. The 45 and 22.5 degree bits are tees whose shunt branch
holds a parallel L2-C2 tank in series with C1. Inductors are lumped models
with a Q of 12, placed outside the drawn core.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf_in, rf_out | RF | 50 ohm, DC-blocked inside |
| code[3:0] | in | phase code, bit 3 is 180 deg |
| en | in | high for active, low for power-down; must be low while vdd ramps |
| trim180[2:0], trim90[2:0] | in | static capacitor trim, 100 nominal |
| clk | in | 100 MHz |
| ready | out | phase state equals the latched code |
| vdd, vss | supply | 1.2 V nominal, 0 V substrate |

## Results

RESULTS_TABLE

## Set-up

The machine needs ngspice 45, Yosys with read_slang, Icarus Verilog, the IHP
SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Two commands
do all the set-up and work:

```
make          # installs the Python packages, maps the sequencer, runs the 16 states at tt
make test     # unit tests, then signoff run on every configuration in signoff/
```

`make` prints the table of the 16 states at 16.8 GHz and writes
`build/states/phase_loss.png`. CI runs `bash .ci/run`, which also prints the
open items of `signoff/pending`.

## Sign-off

`signoff` is the project's sign-off tool and is needed to run the tests. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is listed in `signoff/pending` with its reason.

## Files

| Path | Contents |
|---|---|
| cir/ | one block a file, hand-written SPICE |
| rtl/meishift_ctrl.sv | sequencer, code register and clock gating |
| syn/ | Yosys mapping of the sequencer to sg13g2 cells, written as SPICE into build/ |
| benches/ | testbenches: rf (command), function, compress, rfsw, midbias (decks) |
| meishift/ | measurement code, lumped network model and element solver |
| tb/ | Icarus testbench of the sequencer |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review and design notes |
