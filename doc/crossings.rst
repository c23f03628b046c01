.. ---------------------------------------------------------------------------
.. crossings.rst: corner crossings of lna24 outside the locked corners
.. ---------------------------------------------------------------------------

======================
lna24 corner crossings
======================

1 The study
===========

lna24 is a 2.4 GHz wake-up LNA in IHP SG13G2. A DC loop sets its stack
current, with an error amplifier that holds the drop across RSP1 equal to
the drop across the resistor of a PMOS beta multiplier and drives Q1's base
through Rb. The block is specified at 1.2 V from -40 to 125 C, from a 50 ohm
source into 100 fF. The specification table locks five corners
(tt, ss, ff, ss_lowres and ff_highres) and runs every binding row at -40, 27
and 125 C at each. The crossings study runs the block's four short benches,
dc, ac, noise and sp, once at each of 27 points that the specification's
ranges allow, so that a point where the block stops working or misses a row
is kept as a listed row. Six of them repeat points of the locked corners
(ss, ss_lowres and ff_highres at -40 and 125 C), so that each group of
section 2 stands whole, and the other 21 are not run by the locked corners.
The turn-on bench runs at the slow cold case and the off bench at the fast
case with the high passives at 125 C, which the locked corners run at -40 C
alone. The study runs outside CI with the command below.

    make crossings

The target runs ``python -m khoret.crossings`` after the extraction, on the
R and C netlist that ``make extract`` writes. A source of the design newer
than the build makes the target render, lay out and extract again first,
and an edit of the study's own source rebuilds nothing. The study writes a copy of the locked limits with
its cases added as corners and a sign-off configuration that includes that
copy, both under ``build/crossings/``, and checks them with ``signoff
validate``. It then runs ``signoff sim`` once for each coupling, temperature
and set of benches, on 3 cores and without mismatch samples, with ``--out``
folders under ``build/crossings/runs/``. The figures are read from the
``values.csv`` that each run leaves. The table is written to
``build/crossings/table.rst`` and printed. The run of section 3 took
2.3 min on 2 cores.

A case fails when a figure that its benches should give is missing,
unreadable, repeated, not finite, on another netlist or in another unit, and
when its ``signoff sim`` call ends with an exit code other than 0 or 1 (1
is a missed row) or runs past 30 minutes. A failed case is printed as
FAILED with its reason in place of a figure. The limits are the rows of the
specification table without mismatch samples, read from the table itself. A
missed stretch row gates nothing in the sign-off, but the study treats it
like a binding row for the open items and marks it as stretch in its table.
The command exits with 0 only when no case failed, every case that misses a
row has a row ``khoret:crossings:CASE`` in the open items, and no such row
names a case that meets every row, stretch rows included. A netlist or model
that changes during the run stops it.

``--case NAME`` runs one case and may be repeated, ``--list`` prints the
cases and their corners without running anything, and ``--probe CASE`` runs
the probe of section 4.

2 Cases
=======

Each case is a corner built from the locked corners. Its transistor corner
gives the MOS and HBT sections, the supply, and the source, load and
frequency parameters. Its passive corner gives the resistor and capacitor
sections and the parameters ``tm2_sheet``, ``via_cut`` and ``metal_sheet``,
which set the winding loss and the style of the extracted wiring. A case may
then set its own HBT section, resistor section, supply, winding Q or
coupling. The model's winding resistance follows ``tm2_sheet``, so winding Q
times q is the passive corner's ``tm2_sheet`` divided by q. A coupling other
than the stated 0.7 renders the transformer model from a copy of the design
specification with that k, and the study stops unless the model rendered at
the stated k is the build's own. The temperature is set with ``--at temp``,
so each case runs at its own temperature alone.

The groups of cases are listed below.

======================================  ==============================================================  ==============
Group                                   Formed from                                                     Temperatures
======================================  ==============================================================  ==============
Slow, cold and hot                      ss, with the turn-on bench at -40 C                             -40, 125 C
Fast, hot, low supply                   ff at 1.08 and 1.14 V                                           125 C
Passives and wiring against the MOS     ss with the passives of ff, ff with those of ss, tt with each   -40, 125 C
HBT against MOS                         ss with the bcs HBT, ff with the wcs HBT                        -40, 125 C
Low-loss windings                       ff with Q x 1.5 and the wcs resistors, the highest Rdq          -40 C
Winding Q alone                         ff with Q x 1.5, ss with Q x 0.7, each at the stated k          ff -40, ss 125 C
Coupling against winding Q              k 0.6 and 0.8 with Q x 0.7 and 1.5, at ff and at ss             ff -40, ss 125 C
======================================  ==============================================================  ==============

The passive crossings run at 125 C, where the supply current, the noise
figure and the gain are worst, and at -40 C, where K is least. The off
current runs at ff with the passives of ss at 125 C. The coupling crossings
run at ff and -40 C, where K is least, and at ss and 125 C, where the noise
figure and the gain are worst. The two
cases of winding Q alone complete that cross at the stated coupling. The
conditions of each case are given below, with the TopMetal2 sheet
resistance after the Q factor.

========================  ===  ===  ===  ===  ======  =============  =====  ===  =====  =======
Case                      MOS  HBT  R    C    Wiring  TM2 (mohm/sq)  Q      k    T (C)  Vdd (V)
========================  ===  ===  ===  ===  ======  =============  =====  ===  =====  =======
ss_cold                   ss   wcs  wcs  wcs  ss      14.50          x 1    0.7  -40    1.2
ss_hot                    ss   wcs  wcs  wcs  ss      14.50          x 1    0.7  125    1.2
ff_hot_1v08               ff   bcs  bcs  bcs  ff      7.50           x 1    0.7  125    1.08
ff_hot_1v14               ff   bcs  bcs  bcs  ff      7.50           x 1    0.7  125    1.14
ss_low_passives_hot       ss   wcs  bcs  bcs  ff      7.50           x 1    0.7  125    1.2
ss_low_passives_cold      ss   wcs  bcs  bcs  ff      7.50           x 1    0.7  -40    1.2
ff_high_passives_hot      ff   bcs  wcs  wcs  ss      14.50          x 1    0.7  125    1.2
ff_high_passives_cold     ff   bcs  wcs  wcs  ss      14.50          x 1    0.7  -40    1.2
tt_low_passives_hot       tt   typ  bcs  bcs  ff      7.50           x 1    0.7  125    1.2
tt_low_passives_cold      tt   typ  bcs  bcs  ff      7.50           x 1    0.7  -40    1.2
tt_high_passives_hot      tt   typ  wcs  wcs  ss      14.50          x 1    0.7  125    1.2
tt_high_passives_cold     tt   typ  wcs  wcs  ss      14.50          x 1    0.7  -40    1.2
ss_fast_hbt_hot           ss   bcs  wcs  wcs  ss      14.50          x 1    0.7  125    1.2
ss_fast_hbt_cold          ss   bcs  wcs  wcs  ss      14.50          x 1    0.7  -40    1.2
ff_slow_hbt_hot           ff   wcs  bcs  bcs  ff      7.50           x 1    0.7  125    1.2
ff_slow_hbt_cold          ff   wcs  bcs  bcs  ff      7.50           x 1    0.7  -40    1.2
ff_cold_high_q_high_rppd  ff   bcs  wcs  bcs  ff      5.00           x 1.5  0.7  -40    1.2
ff_cold_high_q            ff   bcs  bcs  bcs  ff      5.00           x 1.5  0.7  -40    1.2
ss_hot_low_q              ss   wcs  wcs  wcs  ss      20.71          x 0.7  0.7  125    1.2
ff_cold_low_k_low_q       ff   bcs  bcs  bcs  ff      10.71          x 0.7  0.6  -40    1.2
ff_cold_low_k_high_q      ff   bcs  bcs  bcs  ff      5.00           x 1.5  0.6  -40    1.2
ff_cold_high_k_low_q      ff   bcs  bcs  bcs  ff      10.71          x 0.7  0.8  -40    1.2
ff_cold_high_k_high_q     ff   bcs  bcs  bcs  ff      5.00           x 1.5  0.8  -40    1.2
ss_hot_low_k_low_q        ss   wcs  wcs  wcs  ss      20.71          x 0.7  0.6  125    1.2
ss_hot_low_k_high_q       ss   wcs  wcs  wcs  ss      9.67           x 1.5  0.6  125    1.2
ss_hot_high_k_low_q       ss   wcs  wcs  wcs  ss      20.71          x 0.7  0.8  125    1.2
ss_hot_high_k_high_q      ss   wcs  wcs  wcs  ss      9.67           x 1.5  0.8  125    1.2
========================  ===  ===  ===  ===  ======  =============  =====  ===  =====  =======

3 Figures
=========

The table below comes from ``make crossings`` on the R and C netlist of
``make extract``, for the design with the stack-current loop. The study
printed it as the line "Crossings of lna24 on build/extracted/lna24.spice
(fingerprint 3aaff42a24c1) by python -m khoret.crossings, 27 cases in
2.3 min." The fingerprint is the first twelve hex digits of the SHA-256 of
the netlist and the transformer model. The conditions of each case are those
of section 2, and two dashes mark a bench that a case does not run.

========================  ========  =========  =======  ========  =====  =====  ========  ========  ==========================================
Case                      Idd (uA)  Gain (dB)  NF (dB)  S11 (dB)  K      delta  ton (us)  off (nA)  Misses
========================  ========  =========  =======  ========  =====  =====  ========  ========  ==========================================
ss_cold                   125.5     14.17      3.04     -15.0     1.517  0.793  0.488     --        none
ss_hot                    211.8     13.65      4.95     -15.2     1.836  0.745  --        --        none
ff_hot_1v08               267.8     15.73      3.94     -15.3     1.637  0.815  --        --        none
ff_hot_1v14               271.2     15.89      3.92     -15.2     1.622  0.816  --        --        none
ss_low_passives_hot       260.2     14.90      4.21     -15.6     1.736  0.813  --        --        none
ss_low_passives_cold      155.0     15.51      2.66     -16.3     1.444  0.838  --        --        none
ff_high_passives_hot      223.5     14.72      4.64     -15.5     1.671  0.747  --        74.33     off_current (stretch) 74.33 nA, at most 50
ff_high_passives_cold     132.9     15.03      2.80     -15.5     1.410  0.792  --        --        none
tt_low_passives_hot       266.9     15.50      4.06     -15.5     1.668  0.816  --        --        none
tt_low_passives_cold      159.9     15.93      2.54     -16.0     1.368  0.838  --        --        none
tt_high_passives_hot      217.1     14.21      4.80     -15.5     1.745  0.746  --        --        none
tt_high_passives_cold     129.5     14.61      2.92     -15.3     1.460  0.792  --        --        none
ss_fast_hbt_hot           212.9     14.30      4.75     -15.8     1.690  0.748  --        --        none
ss_fast_hbt_cold          125.9     14.73      2.88     -15.7     1.408  0.795  --        --        none
ff_slow_hbt_hot           273.4     15.38      4.10     -15.0     1.703  0.812  --        --        none
ff_slow_hbt_cold          164.0     15.76      2.59     -15.5     1.403  0.835  --        --        none
ff_cold_high_q_high_rppd  134.3     15.57      2.43     -18.5     0.891  0.862  --        --        stability_k 0.8913, at least 1
ff_cold_high_q            164.2     16.38      2.34     -15.7     0.895  0.845  --        --        stability_k 0.8946, at least 1
ss_hot_low_q              211.8     13.42      5.42     -15.5     2.045  0.711  --        --        none
ff_cold_low_k_low_q       164.2     16.57      2.62     -18.3     1.441  0.833  --        --        none
ff_cold_low_k_high_q      164.2     16.71      2.40     -18.9     0.684  0.850  --        --        stability_k 0.6843, at least 1
ff_cold_high_k_low_q      164.2     15.96      2.50     -13.5     1.844  0.824  --        --        none
ff_cold_high_k_high_q     164.2     16.05      2.33     -13.6     1.187  0.840  --        --        none
ss_hot_low_k_low_q        211.8     13.68      5.60     -18.8     1.754  0.714  --        --        noise_figure 5.605 dB, at most 5.5
ss_hot_low_k_high_q       211.8     14.14      4.63     -18.3     1.549  0.781  --        --        none
ss_hot_high_k_low_q       211.8     13.15      5.32     -13.4     2.595  0.706  --        --        none
ss_hot_high_k_high_q      211.8     13.46      4.55     -12.7     2.169  0.770  --        --        none
========================  ========  =========  =======  ========  =====  =====  ========  ========  ==========================================

The worst figure of each row over the 27 cases of the same run is given
below.

===============  ======  ====  ========================  ===========
Row              Worst   Unit  Case                      Limit
===============  ======  ====  ========================  ===========
supply_current   273.4   uA    ff_slow_hbt_hot           at most 300
gain             13.15   dB    ss_hot_high_k_low_q       at least 12
noise_figure     5.605   dB    ss_hot_low_k_low_q        at most 5.5
input_match      -12.72  dB    ss_hot_high_k_high_q      at most -10
turn_on          0.4882  us    ss_cold                   at most 2
stability_k      0.6843        ff_cold_low_k_high_q      at least 1
stability_delta  0.8615        ff_cold_high_q_high_rppd  at most 1
off_current      74.33   nA    ff_high_passives_hot      at most 50
===============  ======  ====  ========================  ===========

Four cases miss a binding row, one misses the stretch row of the off
current, and none failed. Three miss K and one misses the noise figure. The
supply current holds in every case, since the loop sets the stack current
from RSP1 and the MOS corner of the reference. The winding Q and the
coupling leave it at 164.2 uA at ff and -40 C and at 211.8 uA at ss and
125 C. The closest to a limit among the rest are the noise figure of
ss_hot_low_q, 5.42 dB against 5.5 dB, and S11 at k 0.8, -12.7 dB against
-10 dB.

4 Misses and their causes
=========================

``python -m khoret.crossings --probe CASE`` runs a case through khoret's own
engine, with the kit's MOS, resistor, capacitor and HBT libraries and the
same bench decks. It runs the case as built and then with each of its
departures from its transistor corner taken back one at a time. A case with
a Q factor also runs with each winding alone back at the corner's own
resistance, and every case runs once with Rdq, the rppd across the
secondary, at half its length. The sp deck adds the frequency of the least K
and an AC sweep over the same points that gives the voltage of the
secondary over the primary at the transformer's pins. The peak of that ratio
marks the secondary's resonance. A case with the off bench also gives the
gate current of every MOS and the base current of Q1 with ``en`` at
``vss``, and the channel or collector current of each, summed over the
fingers of each schematic device. For each case as built, the probe's
figures agree with those of ``signoff sim`` in every printed digit. Each
probe writes its table to ``build/crossings/probes/CASE.rst``. The tables
below come from the probes of the five cases on the build before the
PMOS fingers of the bias were widened from 5 to 10 um (fingerprint
794524632bb5), which took 40 to 48 s each. That build's figures of the five
cases lie within 0.001 of K, 0.01 dB of NF and 0.7 nA of the off current of
section 3.

4.1 K below 1 with low-loss windings
------------------------------------

The probes of the three cases that miss K are given below.

========================  ================  ===  =============  ===  ========  =======  =====  ===========  ====================  ==========
Case                      Variant           R    TM2 (mohm/sq)  k    Idd (uA)  NF (dB)  K      K dip (GHz)  Secondary peak (GHz)  Peak vs/vp
========================  ================  ===  =============  ===  ========  =======  =====  ===========  ====================  ==========
ff_cold_high_q_high_rppd  as run            wcs  5.00           0.7  134.2     2.44     0.892  4.62         4.58                  18.50
ff_cold_high_q_high_rppd  res bcs           bcs  5.00           0.7  164.0     2.34     0.896  4.68         4.58                  17.22
ff_cold_high_q_high_rppd  Q x 1             wcs  7.50           0.7  134.2     2.52     1.269  4.55         4.58                  14.06
ff_cold_high_q_high_rppd  primary Q x 1     wcs  5.00           0.7  134.2     2.48     1.046  4.57         4.58                  16.52
ff_cold_high_q_high_rppd  secondary Q x 1   wcs  5.00           0.7  134.2     2.48     1.112  4.60         4.58                  15.47
ff_cold_high_q_high_rppd  Rdq length x 0.5  wcs  5.00           0.7  134.2     2.58     1.146  4.62         4.58                  14.64
ff_cold_high_q            as run            bcs  5.00           0.7  164.0     2.34     0.896  4.68         4.58                  17.22
ff_cold_high_q            Q x 1             bcs  7.50           0.7  164.0     2.43     1.292  4.63         4.58                  13.30
ff_cold_high_q            primary Q x 1     bcs  5.00           0.7  164.0     2.39     1.061  4.64         4.58                  15.49
ff_cold_high_q            secondary Q x 1   bcs  5.00           0.7  164.0     2.38     1.121  4.67         4.58                  14.56
ff_cold_high_q            Rdq length x 0.5  bcs  5.00           0.7  164.0     2.50     1.204  4.69         4.58                  13.30
ff_cold_low_k_high_q      as run            bcs  5.00           0.6  164.0     2.40     0.685  4.20         4.09                  16.09
ff_cold_low_k_high_q      Q x 1             bcs  7.50           0.6  164.0     2.50     1.009  4.17         4.08                  12.82
ff_cold_low_k_high_q      k 0.7             bcs  5.00           0.7  164.0     2.34     0.896  4.68         4.58                  17.22
ff_cold_low_k_high_q      primary Q x 1     bcs  5.00           0.6  164.0     2.46     0.807  4.17         4.08                  14.91
ff_cold_low_k_high_q      secondary Q x 1   bcs  5.00           0.6  164.0     2.45     0.884  4.19         4.08                  13.69
ff_cold_low_k_high_q      Rdq length x 0.5  bcs  5.00           0.6  164.0     2.56     1.026  4.21         4.09                  11.86
========================  ================  ===  =============  ===  ========  =======  =====  ===========  ====================  ==========

At ff and -40 C the secondary resonates at 4.58 GHz at k 0.7 and at
4.09 GHz at k 0.6, and the least K lies just above it, at 4.62 to 4.68 GHz
and at 4.20 GHz. The dip is set by the damping of that resonance, as the
design review table finds for the gm boost near the secondary resonance
(DR5). Q x 1.5 lowers the loss of both windings, the peak of the secondary
over the primary rises from 13.30 to 17.22 at k 0.7 with the bcs resistors,
and K falls from 1.292 to 0.896. At k 0.7 either winding alone back at its
own Q, or Rdq at half its length, lifts K over 1 (1.061, 1.121 and 1.204
with the bcs resistors, 1.046, 1.112 and 1.146 with the wcs resistors). At
k 0.6 neither winding alone is enough (0.807 and 0.884), and only both
windings back or the shorter Rdq lift it, to 1.009 and 1.026. The two
resistor sections give nearly the same K, 0.892 with wcs and 0.896 with
bcs. The wcs section raises Rdq and lowers the damping, so the peak rises
from 17.22 to 18.50, but it also raises RSP1, which lowers the stack current
from 164.0 to 134.2 uA and the gain from 16.37 to 15.57 dB. Halving Rdq
costs 0.14 to 0.16 dB of noise figure at ff and -40 C.

4.2 Noise figure with lossy windings and low coupling at ss and 125 C
---------------------------------------------------------------------

The probe of the case that misses the noise figure is given below.

================  =============  ===  =========  =======  ====================  ==========  ============
Variant           TM2 (mohm/sq)  k    Gain (dB)  NF (dB)  Secondary peak (GHz)  Peak vs/vp  Misses
================  =============  ===  =========  =======  ====================  ==========  ============
as run            20.71          0.6  13.68      5.61     3.62                  3.45        noise_figure
Q x 1             14.50          0.6  13.95      5.07     3.67                  4.75        none
k 0.7             20.71          0.7  13.42      5.43     4.00                  3.31        none
primary Q x 1     20.71          0.6  13.89      5.40     3.65                  3.77        none
secondary Q x 1   20.71          0.6  13.75      5.29     3.65                  4.26        none
Rdq length x 0.5  20.71          0.6  13.63      5.77     3.62                  3.26        noise_figure
================  =============  ===  =========  =======  ====================  ==========  ============

ss_hot_low_k_low_q misses the row by 0.11 dB. The winding loss of Q x 0.7
adds 0.54 dB to the noise figure at k 0.6, from 5.07 to 5.61 dB. Back alone
at its own Q, the secondary takes 0.32 dB of it and the primary 0.21 dB, and
either alone meets the row. k 0.6 adds 0.18 dB against k 0.7 at the same Q,
while the gain rises by 0.26 dB, so the probe does not show where that part
comes from. The case misses only with both departures, since Q x 0.7 at the
stated k gives 5.43 dB (ss_hot_low_q in section 3). Halving Rdq raises the
noise figure by 0.16 dB, so the damping that holds K in section 4.1 costs
the noise figure here.

4.3 Off current at ff and 125 C
-------------------------------

The probe of the case that misses the stretch row of the off current is
given below. The last column sums the magnitudes of every MOS gate current
with ``en`` at ``vss``.

================  ===  =============  =====  ========  =============  =====================
Variant           R    TM2 (mohm/sq)  T (C)  off (nA)  MOS gate (nA)  Misses
================  ===  =============  =====  ========  =============  =====================
as run            wcs  14.50          125    74.97     59.81          off_current (stretch)
at -40 C          wcs  14.50          -40    0.78      0.76           none
passives of ff    bcs  7.50           125    75.01     59.83          off_current (stretch)
res bcs alone     bcs  14.50          125    75.01     59.83          off_current (stretch)
Rdq length x 0.5  wcs  14.50          125    74.97     59.81          off_current (stretch)
================  ===  =============  =====  ========  =============  =====================

The devices of the case as run that carry the current from ``vdd`` are
given below, as the same probe prints them.

======  ============  ============  =================  =========================
Device  Type          Gate or base  Gate or base (nA)  Channel or collector (nA)
======  ============  ============  =================  =========================
MA2B    sg13_lv_nmos  sense         14.88              9.03
MA2A    sg13_lv_nmos  sense         14.88              5.84
MA1B    sg13_lv_nmos  xbias_ref     14.82              8.96
MA1A    sg13_lv_nmos  xbias_ref     14.82              5.85
MIP     sg13_lv_pmos  en            0.08               6.89
MSP     sg13_lv_pmos  xbias_enb     -0.01              2.48
MSH     sg13_lv_pmos  xbias_enb     -0.01              2.48
MSR     sg13_lv_pmos  xbias_enb     -0.01              2.38
======  ============  ============  =================  =========================

The off current is 74.97 nA against the stretch limit of 50 nA. The four
halves of the error amplifier's input pair draw 59.4 nA of gate current,
which is 79 % of the off current. Their thin-oxide gates sit at ``ref`` and
``sense``, which RREF, and RSEN with RSP1, tie to ``vdd`` while the supply
switches open the bias cell, so that current comes from ``vdd`` through the
resistors. Every other MOS gate current is under 0.1 nA. The open switches
MSP, MSH and MSR leak 7.3 nA through their channels, and MIP feeds 6.9 nA
into the off stack of MIN and MIN2 and into the gates on ``enb``. Together
that is 73.6 nA, and the probe does not trace the other 1.4 nA one by one.
The passive corner and Rdq move the off current by at most 0.04 nA. At
-40 C it falls to 0.78 nA, 0.76 nA of which is gate current. The probe
varies no part of the bias cell, so it shows no fix. The design review
table gives 52.7 nA of gate tunnelling in the same input pair on its own
rebuild of the cell (S3).

5 What the study leaves out
===========================

The study runs no two-tone bench and no mismatch samples, and it runs the
turn-on and off benches at one case each. It runs each case at -40 or 125 C
and at a supply other than 1.2 V only at ff and 125 C. The probes run
through khoret's own engine, not through ``signoff sim``, and shorten Rdq to
half its length, which halves its body but not the end resistance that the
kit's model holds. The off probe reads each device's own terminal currents,
so it names the devices that leak but does not trace each current to
``vss``.
