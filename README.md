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
resistor Rdq across the secondary lowers its Q.

The stack current is set by a DC loop. Rsp is split into RSP1 and RSP2, and
a two-stage error amplifier holds the drop across RSP1 equal to the drop
across the resistor of a PMOS beta multiplier in weak inversion, which also
hangs from `vdd`. The amplifier drives Q1's base through Rb, with no replica
HBT, so the stack current is n VT ln 8 over RSP1. It is proportional to
absolute temperature, which keeps Q1's gm and the input match steady from
-40 to 125 C, and it follows only the sheet-resistance corner of RSP1 and the
MOS corner of the multiplier, not Q1's area draw. While `en` is low, switches cut
the reference and the amplifier from `vdd` and `vss`, and pull-downs hold
`vbn` at `vss` and `g` at `vdd`.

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

Every row of the specification is judged on the R and C netlist that
`make extract` writes (section 2.1), at the five locked corners and at -40,
27 and 125 C at each. The tables below come from `signoff run
signoff/lna24.toml` on this layout (its figures are in
`build/signoff/lna24/spec/values.csv`). The first gives the worst of the
fifteen points for each row. The stretch rows run at each corner's own
temperature.

| Figure | Worst | Point of the worst | Limit |
|---|---|---|---|
| supply current | 274.3 uA | ff, 125 C | <= 300 uA |
| supply current, 600 mismatch samples | 287.9 uA | ff, 125 C | <= 300 uA |
| gain at 2.44 GHz | 13.65 dB | ss, 125 C | >= 12 dB |
| gain, 600 mismatch samples | 12.90 dB | ss, 125 C | >= 12 dB |
| noise figure | 4.95 dB | ss, 125 C | <= 5.5 dB |
| worst S11 in band | -15.0 dB | ss, -40 C | <= -10 dB |
| turn-on | 1.00 us | ff_highres, 125 C | <= 2 us |
| least K | 1.29 | ff, -40 C | >= 1 |
| greatest delta | 0.84 | ss_lowres, -40 C | <= 1 |
| IIP3 (stretch) | -15.18 dBm, missed | ff_highres | >= -15 dBm |
| off current (stretch) | 8.54 nA | ss_lowres | <= 50 nA |

The second table gives the same run at each corner's own temperature (tt at
27 C, ss and ss_lowres at 125 C, ff and ff_highres at -40 C).

| Figure | tt | ss | ff | ss_lowres | ff_highres |
|---|---|---|---|---|---|
| supply current (uA) | 182.1 | 211.8 | 164.2 | 260.2 | 132.9 |
| gain at 2.44 GHz (dB) | 15.22 | 13.65 | 16.33 | 14.90 | 15.03 |
| noise figure (dB) | 3.41 | 4.95 | 2.42 | 4.21 | 2.80 |
| worst S11 in band (dB) | -16.6 | -15.3 | -15.6 | -15.6 | -15.5 |
| turn-on (us) | 0.458 | 0.866 | 0.426 | 0.310 | 0.507 |
| least K (ratio) | 1.57 | 1.84 | 1.29 | 1.74 | 1.41 |
| greatest delta (ratio) | 0.80 | 0.74 | 0.84 | 0.81 | 0.79 |
| IIP3 (stretch) (dBm) | -11.38 | -6.88 | -13.57 | -5.39 | -15.18 |
| off current (stretch) (nA) | 1.44 | 8.54 | 0.76 | 8.54 | 0.76 |

The supply current is highest where the rppd sheet is low (ff and ss_lowres)
and at 125 C, because the stack current is n VT ln 8 over RSP1. ff draws 1.29
times the current of ss at 125 C, 1.22 of it from the rppd corner and the
rest from the multiplier's MOS corner. The 40-sample sigma at ff and 125 C
is about 7 uA, mostly the error amplifier's input pair and load. The
IIP3 stretch row is missed by 0.18 dB at ff_highres and -40 C, where the
proportional-to-temperature current is lowest (132.9 uA), and gates
nothing.

The loop's margins come from `make loop`, which breaks the loop at the
`sense` input of the amplifier on the schematic at the fifteen points. The
least phase margin is 71.4 degrees, at ff and -40 C, where the unity-gain
frequency is highest. The low-frequency loop gain is 36 to 58 dB. The
second stage starts from `vss` at the enable edge, so the block turns on in
at most 1.00 us, but the stack current first overshoots to 2 to 4 times its
final value (`tests/test_bias.py`, listed as misses in `signoff/pending`).

The design's own targets are `[[goal]]` entries of `signoff/lna24.toml`:
the mean gain of the 40 samples less three sigma at least 12 dB at every
point (12.72 dB at ss and 125 C, from the stretch row `gain_3sigma` on the
same runs as `gain_mc`), NF at most 5.0 dB (4.95 dB), S11 at most -12 dB
(-15.0 dB) and K at least 1.2 (1.29). All four hold in the same run. The
stated coupling of the transformer (0.6 and 0.8) and the winding Q (0.7
and 1.5 times) are crossed with the worst corners in the crossings study
(`make crossings`, doc/crossings.rst), and the cases that miss a row there
are rows of `signoff/pending`.

Each RF net's series resistance runs from its device pin to the farthest
terminal of its route (MIM plates, the transformer pin, the HBT, M1 and the
port) and is held to the budget below at the ss wiring values. A
transistor's pin is the Metal1 past its own contacts, as its PCell draws it.
The resistor ends and the pull-up that feed a net DC are printed apart.
`pytest tests/test_extract.py -k "resistance_budget or wiring_budget" -s`
prints both tables. MIM bottom plates are counted apart from the wiring
capacitance, and coupling between RF nets is at most 2.52 fF (`b` to `e`).

| Net      | R at ss   | R at tt   | Budget at ss | Feeds at ss | Wiring C | MIM plates | C budget |
|----------|-----------|-----------|--------------|-------------|----------|------------|----------|
| `rf_in`  | 0.046 ohm | 0.040 ohm | 0.5 ohm      | none        | 4.28 fF  | 0          | printed  |
| `e`      | 0.758 ohm | 0.494 ohm | 1 ohm        | none        | 15.56 fF | 29.25 fF   | printed  |
| `sp`     | 1.197 ohm | 0.675 ohm | 3 ohm        | 5.29 ohm    | 12.43 fF | 0          | 20 fF    |
| `mid`    | 0.102 ohm | 0.082 ohm | 3 ohm        | 0.05 ohm    | 1.20 fF  | 0          | printed  |
| `b`      | 3.135 ohm | 2.127 ohm | 5 ohm        | 2.06 ohm    | 8.98 fF  | 0          | 10 fF    |
| `s`      | 0.632 ohm | 0.525 ohm | 5 ohm        | 2.67 ohm    | 7.95 fF  | 3.23 fF    | printed  |
| `rf_out` | 1.143 ohm | 0.662 ohm | 5 ohm        | 0.50 ohm    | 5.36 fF  | 0          | 10 fF    |
| `g`      | 3.371 ohm | 1.675 ohm | 10 ohm       | 6.95 ohm    | 9.49 fF  | 0          | 10 fF    |

Q1's emitter path, from its emitter pin to LA, is 0.437 ohm at typ in the
netlist against 0.385 ohm counted from its drawn cuts (144, 279, 252 and 51
on Via2 to TopVia1) and its TopMetal1 squares, and its ratio from tt to ss,
1.56, follows the cuts' 1.60 (`pytest tests/test_copies.py -k emitter -s`).

Turn-on is the time from the enable edge after which the gain, read from a
2 mV tone in blocks of four periods, stays within 1 dB of the gain of an
`.ac` analysis in the same deck (`benches/ton.sp.j2`, measured by
`python3 -m khoret.measure ton`). The deck steps at a fixed 35 ps, and the
tone sits at 2.384 GHz, where the trapezoidal rule at that step makes the
circuit answer as it does at 2.44 GHz, so the settled envelope agrees with
the `.ac` gain within 0.004 dB. The window ends 2 us after the edge, and
the measure fails a run whose envelope at the end is more than 0.1 dB from
the final gain, so a block that has not settled by the end of the window
fails the row rather than passes it. IIP3 comes from tones at 2.43 and 2.45 GHz at -50 and
-45 dBm each (`benches/iip3.sp.j2`, `python3 -m khoret.measure iip3`), fitted
at whole-period bins of a 100 ns window after 100 ns of settling, and is the
lower of the two sides. The slopes between the two powers are checked
against 1 and 3, within 0.01 and 0.1. On the R and C netlist they are
0.999 to 1.000 for the tones and 2.97 to 3.03 for the products at the five
corners (`post.log` of each `iip3` run of `signoff run`). The off current is
drawn from `vdd` with `en` at `vss`. With `en` at a tenth of `vdd` it rises
to 2.83, 13.8 and 1.53 nA at tt, ss and ff.

The figure of merit of eq. 4-22 of the thesis, IIP3 (mW) times the voltage
gain over (F - 1) times the DC power (mW), is given below for the same
R and C run, each corner at its own temperature. It comes from `python3 -m khoret.merit
build/signoff/lna24/spec/values.csv signoff/lna24.limits.toml` after
`signoff run`. The thesis's current-reuse LNA reaches 10.4 at 30 uW. lna24
draws about seven times that power, which accounts for most of the
difference.

| Corner     | Gain     | NF      | IIP3       | Power    | FOM  |
|------------|----------|---------|------------|----------|------|
| tt         | 15.22 dB | 3.41 dB | -11.38 dBm | 218.5 uW | 1.61 |
| ss         | 13.65 dB | 4.95 dB | -6.88 dBm  | 254.2 uW | 1.83 |
| ff         | 16.33 dB | 2.42 dB | -13.57 dBm | 197.0 uW | 1.96 |
| ss_lowres  | 14.90 dB | 4.21 dB | -5.39 dBm  | 312.3 uW | 3.15 |
| ff_highres | 15.03 dB | 2.80 dB | -15.18 dBm | 159.5 uW | 1.18 |

The planted fault that widens the enable pull-down tenfold is not caught,
as the plan predicts. The pull-down is off while the block is enabled, and
the turn-on time moves by 0.004 us at most at the points run, so the fault
is listed as a miss in `signoff/pending`. The layout measures 209,308 um2 in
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
samples. `make loop` prints the stack-current loop's phase margin, unity-gain
frequency and loop gain at the fifteen points, and `make crossings` runs the
crossings study of doc/crossings.rst, both outside CI. `.ci/run` builds from a clean clone, runs the tests and the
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
