# khoret

khoret sizes analog blocks by driving batch ngspice, and is proved on lna24, a
2.4 GHz receiver LNA for a wake-up radio in IHP SG13G2.

## 1 The lna24 block

lna24 is a common-base npn13G2 stage with transformer gm-boosting and PMOS
current reuse, after the current-reuse LNA of "High Performance Building
Blocks for SAW-Less Transceivers" (Chapter 4, section 4.4). The input is an
L-match (Chapter 3, section 3.1) whose shunt inductor is the transformer
primary. The secondary drives the base of Q1 and the gate of the stacked PMOS
M1 in antiphase, so both devices see (1 + T) times the emitter voltage. The
block has its own constant-gm bias with a replica npn13G2 and an enable input
that turns the reference, mirrors and signal path off.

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

The schematic figures below come from `make sim BENCH=NAME CORNER=CORNER`,
which runs `signoff sim signoff/lna24.toml NAME --corner CORNER --schematic
--samples 0` on the hand design point of `spec/lna24.toml`, with the
transformer's winding resistance at each corner's TopMetal2 sheet resistance.
They are not signed off. Every row is judged on the extracted netlist, which
does not exist yet (see `signoff/pending`).

| Figure            | tt (27 C) | ss (125 C) | ff (-40 C) | Limit      |
|-------------------|-----------|------------|------------|------------|
| TopMetal2 sheet   | 11 mohm   | 14.5 mohm  | 7.5 mohm   |            |
| supply current    | 114.1 uA  | 129.5 uA   | 105.2 uA   | <= 300 uA  |
| gain at 2.44 GHz  | 13.64 dB  | 12.30 dB   | 14.46 dB   | >= 12 dB   |
| noise figure      | 3.73 dB   | 5.39 dB    | 2.65 dB    | <= 5.5 dB  |
| worst S11 in band | -14.7 dB  | -16.5 dB   | -12.1 dB   | <= -10 dB  |
| least K           | 1.25      | 2.46       | 0.32       | > 1        |
| greatest delta    | 0.82      | 0.78       | 0.86       | < 1        |
| rf_out bias       | 0.533 V   | 0.482 V    | 0.593 V    |            |

Over 40 mismatch samples (`SIM='--schematic --samples 40'`) the least gain is
12.43, 11.13 and 13.38 dB at tt, ss and ff, with a sigma of 0.56, 0.56 and
0.49 dB, and the greatest supply current is 142.6, 157.4 and 133.5 uA.

The hand point fails two rows on the schematic. K falls to 0.32 at ff, where
the windings have the least loss, and 12 of 40 mismatch samples miss 12 dB of
gain at ss. The margins of gain (0.30 dB) and noise figure (0.11 dB) at ss are
thin, and 10 fF more at `rf_out` takes the gain at ss to 11.82 dB (`SIM=
'--schematic --samples 0 --at cload=110e-15'`). The layout measures
201,504 um2 in its bounding box (`signoff run`).

## 2 Set-up and use

On a fresh machine the two commands below do all the set-up. The first builds
every netlist and the layout from source and runs the sign-off, and the second
runs the tests. Both need `PDK_ROOT` to name the folder that holds
`ihp-sg13g2`, and stop with a one-line message when it does not.

    make signoff
    make test

`make netlists` renders the cells, the transformer model and the testbenches
into `build/`, and `make layout` draws `build/gds/lna24.gds` with KLayout.
Both are file-based, so a second call does nothing until a source changes.
`make sim BENCH=ac CORNER=ss` runs one bench on the schematic at one corner,
and `SIM='--schematic --samples 40'` adds the mismatch samples. `.ci/run`
builds from a clean clone, runs the tests and the sign-off, and prints the
open items and its own run time.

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
| `layout/`  | the KLayout script that draws the block                     |
| `signoff/` | sign-off configuration, locked limits and open items        |
| `tests/`   | tests, with own inputs in `tests/cases/`                    |
| `doc/`     | design review                                               |
