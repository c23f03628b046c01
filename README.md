# khoret

khoret sizes analog blocks by driving batch ngspice, and is proved on lna24, a
2.4 GHz receiver LNA for a wake-up radio in IHP SG13G2.

## 1 The lna24 block

lna24 is a common-base npn13G2 stage with transformer gm-boosting and PMOS
current reuse, after the current-reuse LNA of "High Performance Building
Blocks for SAW-Less Transceivers" (Chapter 4, section 4.4). The input is an
L-match (Chapter 3, section 3.1) whose shunt inductor is the transformer
primary. The secondary drives the gate of the stacked PMOS M1 through Cg and
the base of Q1 through a capacitive divider, Cb from the secondary and Cbg to
`vss`, which keeps the base impedance low and capacitive up to 10 GHz. A
resistor Rdq across the secondary lowers its Q. The block has its own
constant-gm bias with a replica npn13G2 and an enable input that turns the
reference, mirrors and signal path off. The reference resistor returns to the
inverted enable, so the disabled reference NMOS sees no drain-source voltage
and does not leak.

The ports are listed below, in the order of the `.subckt` line.

| Port     | Direction | Function                                   |
|----------|-----------|--------------------------------------------|
| `rf_in`  | input     | RF input from the 50 ohm source            |
| `rf_out` | output    | RF output into the 100 fF load             |
| `en`     | input     | enable, high turns the block on            |
| `vdd`    | supply    | 1.2 V                                      |
| `vss`    | supply    | ground and substrate                       |

The specification and its corners are in `signoff/lna24.limits.toml`, a copy
of the locked file that is never edited here. The design variables, the
stated transformer parameters and the design point are in `spec/lna24.toml`.
Open items, including every row that is not met yet, are in `signoff/pending`.

### 1.1 Figures

Every row of the specification is judged on the extracted netlist that
`make extract` writes (section 2). The table below gives the schematic and
the extracted figures of the design point in `spec/lna24.toml` at each
corner. The schematic column comes from `make sim BENCH=NAME CORNER=CORNER`,
which runs `signoff sim signoff/lna24.toml NAME --corner CORNER --schematic
--samples 0`, and the extracted column from the same command with
`SIM='--samples 0'`. The windings' resistance follows each corner's
TopMetal2 sheet resistance (11, 14.5 and 7.5 mohm/sq at tt, ss and ff).

| Figure            | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit     |
|-------------------|--------------|--------------|--------------|--------------|--------------|--------------|-----------|
| supply current    | 219.5 uA     | 219.5 uA     | 233.5 uA     | 233.5 uA     | 208.7 uA     | 208.7 uA     | <= 300 uA |
| gain at 2.44 GHz  | 16.60 dB     | 15.77 dB     | 14.83 dB     | 13.99 dB     | 17.63 dB     | 16.85 dB     | >= 12 dB  |
| noise figure      | 3.33 dB      | 3.35 dB      | 4.96 dB      | 5.00 dB      | 2.31 dB      | 2.32 dB      | <= 5.5 dB |
| worst S11 in band | -20.4 dB     | -16.7 dB     | -25.6 dB     | -19.1 dB     | -14.8 dB     | -13.3 dB     | <= -10 dB |
| turn-on           | 0.141 us     | 0.163 us     | 0.144 us     | 0.176 us     | 0.131 us     | 0.148 us     | <= 2 us   |
| least K           | 1.89         | 1.64         | 2.41         | 2.01         | 1.27         | 1.37         | >= 1      |
| greatest delta    | 0.81         | 0.81         | 0.76         | 0.76         | 0.84         | 0.83         | <= 1      |
| IIP3 (stretch)    | -11.17 dBm   | -11.32 dBm   | -7.48 dBm    | -7.71 dBm    | -13.00 dBm   | -13.18 dBm   | >= -15 dBm |
| off current (stretch) | 0.45 nA  | 0.45 nA      | 7.48 nA      | 7.48 nA      | 0.36 nA      | 0.36 nA      | <= 50 nA  |
| rf_out bias       | 0.437 V      | 0.437 V      | 0.387 V      | 0.387 V      | 0.500 V      | 0.500 V      |           |

The extraction carries capacitance only, because Magic's resistance
extraction crashes on this block, so the supply current and bias do not
change. Over 40 mismatch samples (`signoff run`, whose per-sample figures
are in `build/signoff/lna24/spec/values.csv`) the extracted netlist gives a
least gain of 14.79, 13.10 and 16.00 dB at tt, ss and ff, with a sigma of
0.50, 0.46 and 0.43 dB, and a greatest supply current of 277.2, 283.5 and
270.2 uA. The design's own targets after extraction (nominal gain at least
12 dB plus three sigma, NF at most 5.0 dB, S11 at most -12 dB, K at least
1.2) are held by `tests/test_targets.py`, with 0.003 dB of noise figure to
spare at ss. With the transformer's stated k moved from 0.7 to 0.6 and to
0.8, every binding row still holds at ff and ss on the extracted netlist:
least K 1.08 at ff with k 0.6, worst S11 -11.8 dB at ff with k 0.8, and NF
5.17 dB at ss with k 0.6 (`test_targets.py::test_limits_hold_at_stated_k`).

The wiring of each RF net, as `tests/test_extract.py::test_wiring_budget`
prints it from the extracted netlist, is given below. MIM bottom plates are
counted apart from the wiring, and coupling between two RF nets is at most
1.53 fF (`rf_out` to `sp`).

| Net      | Wiring to substrate | MIM bottom plates | Budget   |
|----------|---------------------|-------------------|----------|
| `rf_in`  | 4.29 fF             | 0                 | printed  |
| `rf_out` | 2.64 fF             | 0                 | 10 fF    |
| `e`      | 8.94 fF             | 29.25 fF          | printed  |
| `s`      | 6.38 fF             | 3.23 fF           | printed  |
| `b`      | 6.94 fF             | 0                 | 10 fF    |
| `g`      | 5.45 fF             | 0                 | 10 fF    |
| `sp`     | 7.88 fF             | 0                 | 20 fF    |

Turn-on is the time from the enable edge after which the gain, read from a
2 mV tone in blocks of four periods, stays within 1 dB of the gain of an
`.ac` analysis in the same deck (`benches/ton.sp.j2`, measured by
`python3 -m khoret.measure ton`). The deck steps at a fixed 35 ps, and the
tone sits at 2.384 GHz, where the trapezoidal rule at that step makes the
circuit answer as it does at 2.44 GHz, so the settled envelope agrees with
the `.ac` gain within 0.004 dB. The window ends 2 us after the edge, and
the measure fails a run whose envelope at the end is more than 0.1 dB from
the final gain, so a block whose turn-on exceeds about 1 us fails the row
rather than passes it. IIP3 comes from tones at 2.43 and 2.45 GHz at -50 and
-45 dBm each (`benches/iip3.sp.j2`, `python3 -m khoret.measure iip3`), fitted
at whole-period bins of a 100 ns window after 100 ns of settling, and is the
lower of the two sides. The slopes between the two powers are checked
against 1 and 3, within 0.01 and 0.1. On the extracted netlist they are
1.001 to 1.002 for the tones and 2.95 to 2.99 for the products at every
corner. The off current is drawn from `vdd` with `en` at `vss`. With `en`
at a tenth of `vdd` it rises to 1.09, 10.2 and 0.58 nA at tt, ss and ff.

The figure of merit of eq. 4-22 of the thesis, IIP3 (mW) times the voltage
gain over (F - 1) times the DC power (mW), is given below for the same
extracted run. It comes from `python3 -m khoret.merit
build/signoff/lna24/spec/values.csv signoff/lna24.limits.toml` after
`signoff run`. The thesis's current-reuse LNA reaches 10.4 at 30 uW. lna24
draws about nine times that power, which accounts for most of the
difference.

| Corner | Gain     | NF      | IIP3       | Power    | FOM  |
|--------|----------|---------|------------|----------|------|
| tt     | 15.77 dB | 3.35 dB | -11.32 dBm | 263.4 uW | 1.48 |
| ss     | 13.99 dB | 5.00 dB | -7.71 dBm  | 280.2 uW | 1.40 |
| ff     | 16.85 dB | 2.32 dB | -13.18 dBm | 250.4 uW | 1.90 |

The planted fault that widens the enable pull-down tenfold is not caught,
as the plan predicts. The pull-down is off while the block is enabled, and
the turn-on time stays the same to six digits at every corner, so the fault
is listed as a miss in `signoff/pending`. The layout measures 193,159 um2 in
its bounding box (`signoff run`).

## 2 Set-up and use

On a fresh machine the two commands below do all the set-up. The first builds
every netlist and the layout from source and runs the sign-off, and the second
runs the tests. Both need `PDK_ROOT` to name the folder that holds
`ihp-sg13g2`, and stop with a one-line message when it does not.

    make signoff
    make test

`make netlists` renders the cells, the transformer model and the testbenches
into `build/`, and `make layout` draws `build/gds/lna24.gds` with KLayout,
with the windings copy and a net file beside it. `make extract` makes the
wiring copy, runs Magic on both copies in each of the kit's three wiring
styles, and joins them into `build/extracted/lna24.spice`, the netlist that
signoff simulates (section 2.1). `make extract-c` writes the same netlist
without wiring resistance, and `signoff sim signoff/lna24.toml BENCH -D
netlist=build/extracted/lna24_c.spice` runs it. `make check-layout` checks
the transformer's orientation and winding sense from the GDS, which LVS
can't see. The targets are file-based, so a second call does nothing until a
source changes. `make sim BENCH=ac CORNER=ss` runs one bench on the
schematic at one corner and its three temperatures, `SIM='--samples 0'` runs
it on the extracted netlist, and `SIM='--samples 40'` adds the mismatch
samples. `.ci/run` builds from a clean clone, runs the tests and the
sign-off, and prints the open items and its own run time.

### 2.1 Extraction

Magic can't extract the whole drawing, because the spiral joins `e`, `s` and
`vss`, so it extracts two copies. `layout/copies.py` makes the wiring copy
from the GDS: the block without its windings, flattened, with one label on
each net at one device pin (the port label on a port), so that a cut route
stays two nets. The npn13G2 device layers are cleared from it, because
Magic's resistance extraction stops with a segmentation fault on the
unconnected emitter node that Magic makes of each npn13G2. Each HBT and the
transformer's pins LA, LC and LB become ports of stub cells, which Magic
keeps as black boxes, so extresist places a node at each terminal. The
emitter count of each HBT is counted from its emitter windows in the
drawing. The windings copy holds the windings alone, cut at LC.

`layout/extract.tcl` extracts both copies in the kit's typ, hrhc and lrlc
styles, the wiring copy with extresist, and `khoret/extract.py` joins them.
The joined netlist holds the devices once, an npn13G2 card at each drawn
HBT, and the `inductor3` at `extracted=1` on the stub nodes. Each wiring
resistor and capacitor carries its typ value and a scale that gives its
value in the style of the corner, chosen by the corner's `via_cut` (9, 20
and 5 ohm for typ, hrhc and lrlc). signoff reads the typ values, and a
`via_cut` of no style leaves every scale undefined, so ngspice stops. The
capacitance comes from Magic's netlist without resistance, put on the node
that the label names, because extresist's own node shares count the net's
capacitance twice. The netlist banner names every orphaned metal island, a
piece of metal that only capacitance reaches. One that lies on the drawn
wiring of an RF net fails the join, and so does a net without a label that
reaches a device.

## 3 Tools

The project needs ngspice, KLayout with the kit's SG13_dev PCells, Magic,
Netgen and the sign-off command `signoff`, which is installed on the machine
(`signoff help`). Python 3.11 with Jinja2 runs khoret itself, in a virtual
environment that `make` creates.

Sign-off is `signoff run signoff/lna24.toml`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the pending list, which is not a sign-off.

## 4 Layout of the repository

The folders are listed below.

| Folder     | Contents                                                    |
|------------|-------------------------------------------------------------|
| `khoret/`  | the Python package                                          |
| `spec/`    | design variables, transformer parameters and design point   |
| `cells/`   | Jinja2 templates of the cell netlists                       |
| `models/`  | the transformer model (the kit has no inductor model)       |
| `benches/` | Jinja2 templates of the testbenches                         |
| `layout/`  | the KLayout drawing, the Magic extraction and the layout check |
| `signoff/` | sign-off configuration, locked limits and open items        |
| `tests/`   | tests, with own inputs in `tests/cases/`                    |
| `doc/`     | design review                                               |
