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

The schematic figures below come from `signoff sim signoff/lna24.toml BENCH
--corner CORNER --schematic --samples 0` on the hand design point of
`spec/lna24.toml`. They are not signed off: the rows are judged on the
extracted netlist, which does not exist yet (see `signoff/pending`).

| Figure            | tt (27 C) | ss (125 C) | ff (-40 C) | Limit      |
|-------------------|-----------|------------|------------|------------|
| supply current    | 113.8 uA  | 129.5 uA   | 104.6 uA   | <= 300 uA  |
| gain at 2.44 GHz  | 13.50 dB  | 12.30 dB   | 14.25 dB   | >= 12 dB   |
| noise figure      | 3.94 dB   | 5.39 dB    | 2.93 dB    | <= 5.5 dB  |
| worst S11 in band | -14.7 dB  | -16.5 dB   | -12.1 dB   | <= -10 dB  |
| least K           | 1.71      | 2.46       | 1.06       | > 1        |
| greatest delta    | 0.81      | 0.78       | 0.83       | < 1        |
| rf_out bias       | 0.534 V   | 0.482 V    | 0.595 V    |            |

The margins of gain at ss and of K at ff are thin. With the windings at the
low-end TopMetal2 sheet resistance K falls to 0.32 at ff, and 10 fF of wiring
at `rf_out` takes the gain at ss to 11.8 dB; both are listed misses. The
layout measures 201,504 um2 in its bounding box (`signoff run`).

## 2 Set-up and use

On a fresh machine the two commands below do all the set-up. The first builds
every netlist and the layout from source and runs the sign-off; the second
runs the tests.

    make signoff
    make test

`make netlists` renders the cells, the transformer model and the testbenches
into `build/`, and `make layout` draws `build/gds/lna24.gds` with KLayout.
`.ci/run` does all of the above from a clean clone and prints the open items
and its own run time.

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
| `doc/`     | design review and datasheet                                 |
