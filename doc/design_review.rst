.. ---------------------------------------------------------------------------
.. design_review.rst: findings of the lna24 design reviews
.. ---------------------------------------------------------------------------

=========================
lna24 design review table
=========================

1 Review of the plan
====================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. The table below lists each finding with its
failing case, its severity, the fix, and the test or run that covers it. A
finding that nothing covers yet names the step of the plan that will.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Stack current contradicts the match
     - 150 uA gives 41 to 64 ohm at ``e`` against RB = 150 ohm, S11 of -4.9 to -7.9 dB at tt
     - serious
     - the stack current follows from the match at RB; the hand point was moved by schematic runs
     - ``test_design.py::test_resistance_at_e_is_rb`` (a listed miss, which prints the resistance at ``e`` against 75 ohm); ``input_match`` row at every corner
   * - DR2
     - Gain budget leaves out the loss at ``e``
     - 10.6 to 11.4 dB at tt and 10.2 dB at ss with RB = 150 ohm
     - serious
     - Gm = (1 - RB G_loss)/sqrt(Rs RB), with the winding Q falling with the metal's temperature coefficient
     - ``test_design.py::test_gain_against_hand_estimate`` at tt, ss and ff, with the device capacitances of the kit models at the operating point, the base divider and the measured resistance at ``e``; ``test_hand_estimate_follows_doubled_output_capacitance``; ``gain`` row at ss
   * - DR3
     - The L-match shunt inductor is not the bare primary
     - 0.52 pF at ``e`` at T = 2 gives S11 of -5.8 dB
     - serious
     - the primary was shrunk to 2 turns (3.0 nH) after the model's capacitance at ``e`` resonated the plan's 5.1 nH; the seed will solve L1 with C_e
     - ``input_match`` row; the seed test is not covered yet (step 2, ``khoret seed``)
   * - DR4
     - Transformer capacitance missing before layout and double counted after
     - secondary resonance at 2.5 to 4.3 GHz at T = 2; S11 of -4 to -9.7 dB after extraction
     - serious
     - substrate and interwinding capacitance in the model, split at the winding ends, removed by ``extracted``
     - ``test_transformer.py::test_capacitors_present_and_removed``, ``test_capacitance_hand_seed``, ``test_admittance_at_10ghz``, ``test_capacitance_against_windings_extraction``; ``make extract`` spreads Magic's winding capacitance to the ends
   * - DR5
     - The secondary resonance turns the gm boost negative inside 1 to 10 GHz
     - -17.7 mS at ``e`` near 8.9 GHz with the leakage resonance at 8.1 GHz
     - serious
     - conductance check in the seed and the optimiser
     - ``stability_k`` and ``stability_delta`` rows at every corner; the check itself is not covered yet (step 2)
   * - DR6
     - ``enable_pulldown_wide`` can't fail turn-on
     - the pull-down is off when enabled; 10 fF more on ``vbn``
     - serious
     - entry kept and run; an uncaught fault is a listed miss
     - signoff ``faults``: uncaught, with the same turn-on time to six digits at tt, ss and ff, and listed as ``lna24:faults:enable_pulldown_wide``
   * - DR7
     - ``emitter_halved_s11`` may not fail the input match
     - halving ``nx`` moves ``e`` from 75 to about 125 ohm, about -12 dB
     - serious
     - both emitter entries kept; ``nx`` is even (6 at the hand point)
     - not covered yet (step 6); the spec file refuses an odd ``nx`` (``test_spec.py::test_odd_emitter_count``)
   * - DR8
     - Port 2 of the ``sp`` bench is a DC path on ``rf_out``
     - ``rf_out`` near 30 mV and Q1 saturated
     - serious
     - port 2 AC-coupled through 10 nF; S11 for the real load as Gamma_in with Gamma_L = 1
     - ``test_design.py::test_sp_operating_point_equals_dc`` (within 10 mV at tt and ss); ``test_benches.py::test_output_bias_under_ports``, ``test_reflection_takes_the_open_port``
   * - DR9
     - Turn-on is judged against the end of a short window
     - a 3 us window reads 1.88 us for a tail that settles at 2.22 us
     - serious
     - final gain from ``.op`` and ``.ac`` in the same deck, window checks in the measure
     - ``test_measure.py``: ``test_ton_bench_reads_a_first_order_lag``, ``test_ton_bench_fails_a_lag_that_ends_just_past_two_us``, ``test_turn_on_fails_an_end_just_outside``, ``test_turn_on_fails_when_the_block_was_not_off``; a lag just inside 2 us is a listed miss (``test_ton_bench_reads_a_lag_just_inside_two_us``), because the 2 us window judges only turn-on times under about 1 us; the in-loop proxy is not built yet (step 8)
   * - DR10
     - CI does not fit 60 minutes on 2 cores
     - 48 to 76 minutes on 2 cores
     - serious
     - 2-core budget of 3 + 7 + 35 minutes
     - CI time printed by ``.ci/run`` on every landing
   * - DR11
     - A NaN figure drops out of the worst-corner pick
     - min([0.2, nan]) is 0.2
     - minor
     - a missing or non-finite figure fails its run
     - a run fails on a missing, garbled or non-finite figure (``test_engine.py::test_non_finite_figure_fails``, ``test_run_with_non_finite_figure_fails``, ``test_garbled_figure_fails``, ``test_missing_figure_fails``, ``test_run_with_missing_figure_fails``); the objective tests in both orders are not covered yet (step 8)
   * - DR12
     - The kit PCell's inductance estimate can't check the Wheeler formula
     - its lEstim is a fixed 221.5 pH
     - minor
     - Greenhouse segment summation as the second calculation
     - ``test_transformer.py::test_greenhouse_against_wheeler_seed``, ``test_greenhouse_single_square_loop``
   * - DR13
     - The cold saturation risk was placed at ss
     - ff runs at -40 C, where Vbe is largest
     - minor
     - crossings cover ss at -40 C
     - ``test_design.py::test_sp_operating_point_equals_dc`` checks ``rf_out`` above 0.35 V; the crossings are not run yet (step 9)
   * - DR14
     - The area estimate does not close at T = 2
     - the transformer alone takes about 0.096 mm2
     - minor
     - estimate restated at 0.15 mm2
     - ``area`` stretch row of signoff
   * - DR15
     - ngspice has no ITL5
     - a transient that keeps halving its step runs on
     - minor
     - fixed step and maximum step for every transient
     - the ``ton`` and ``iip3`` decks give ``.tran`` fixed step and maximum step; the engine test with a deck that does not converge is not written yet

2 Further cases on the benches and the optimiser
===============================================

The cases below were worked through the plan by hand. Their figures are hand
calculations, as stated in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2-1
     - The noise bench simulates its source at die temperature
     - at 125 C a printed 5.5 dB is a true 6.5 dB, because F - 1 scales by 398 K / 290 K
     - serious
     - the source resistor is noiseless and F = 1 + Vn_out^2 / (4 k 290 K Rs Av^2)
     - ``test_benches.py::test_noise_figure_of_attenuator`` at 27 C and 125 C against 1 + (L - 1) T / 290
   * - R2-2
     - The optimiser drives the design onto the limits
     - 12.0 dB at ss scores best, and the mismatch samples then spread about 12 dB, so about half of 40 miss it
     - serious
     - a guard for mismatch and extraction off each margin, and 40 samples before the point is written
     - not built yet (step 8); the rule stands in the ``unbuilt:command:size`` row
   * - R2-3
     - A resumed study can mix results of an older circuit
     - a rerun after a model change reopens 200 stale trials
     - serious
     - a study is named by a hash of its inputs and resumes only on an exact match; the winner is simulated again
     - not built yet (step 8); the rule stands in the ``unbuilt:command:size`` row

3 Review of the first change
============================

The first schematic runs changed the plan: a series RC (RD, CD) damps
``rf_out``, the transformer became 350 um, 8 um wide, with 2 primary and 4
secondary turns (L1 3.0 nH, L2 8.8 nH, T 1.19), Q1 took 6 emitters, and M1
became 30 um by 0.35 um with its body at ``sp``. The transformer instance also
carries four pins and the w, s, d and nr_r that the kit's LVS deck measures
from the drawing, because the deck extracts them and signoff refuses a
schematic without them. A reviewer who had only the requirements and the
changed plan worked the cases below with a stand-in core. The stand-in's
figures are not kept, because no run of the project makes them. A figure that
is given names the command that made it, and the last column names the run
that settles each case. ``make sim`` runs ``signoff sim`` on the schematic at
one corner.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1-1
     - K at ff is judged at the high-end winding resistance only
     - with the windings at the lock's 7.5 mohm/sq, K is 0.32 at ff (``make sim BENCH=sp CORNER=ff``)
     - serious
     - the winding resistance follows the lock's ``tm2_sheet``, so ff is judged at the low end; the base divider and Rdq of section 5 give K 1.37 at ff on the extracted netlist
     - ``stability_k`` row at ff; ``test_transformer.py::test_resistance_follows_corner``, ``test_resistance_at_ff_against_winding_length``
   * - C1-2
     - The loaded secondary resonates inside 1 to 10 GHz, and the conductance check of the plan passes there while K fails
     - about 150 fF at ``s`` puts the resonance at 4.4 to 6.1 GHz; Re(1 + T) < 0 above 5.3 GHz
     - serious
     - the seed and the optimiser must hold K itself or Re(1 + T) > 0, not only the conductance at ``e``
     - not covered yet (step 2, ``khoret seed``)
   * - C1-3
     - The output RC adds noise as well as damping
     - RD is a noise source at ``rf_out``
     - serious
     - RD and CD were removed with DR21; the NF of the benches includes every resistor of the block
     - ``noise_figure`` row at ss
   * - C1-4
     - NF at 125 C depends on the source temperature
     - a native 5.45 dB is 6.48 dB at 290 K
     - serious
     - already handled (R2-1): the source resistor is noiseless and its 290 K noise is added
     - ``test_benches.py::test_noise_figure_of_attenuator``
   * - C1-5
     - Gain at ss has no room for wiring at ``rf_out``
     - 10 fF more gives 11.82 dB at ss (``make sim BENCH=ac CORNER=ss SIM='--schematic --samples 0 --at cload=110e-15'``)
     - serious
     - the design point is centred on the extracted netlist, with 2.64 fF of wiring at ``rf_out``; 14.00 dB at ss after extraction
     - ``gain`` row on the extracted netlist; ``test_extract.py::test_wiring_budget``
   * - C1-6
     - The match rests on a near-cancellation at ``e``
     - the interwinding capacitance moves S11 at ff
     - minor
     - the model is compared with Magic at the chosen geometry, and Cin is re-centred after extraction (38 um square)
     - ``test_transformer.py::test_capacitance_against_windings_extraction``; ``input_match`` row on the extracted netlist
   * - C1-7
     - Headroom of Q1
     - ``rf_out`` near saturation of Q1 at ss
     - minor
     - M1 and Rsp were resized with the current; ``rf_out`` is 0.386 V at ss and 0.501 V at ff (``make sim BENCH=dc CORNER=ss``)
     - ``test_design.py::test_sp_operating_point_equals_dc`` (``rf_out`` above 0.35 V)
   * - C1-8
     - The weak-inversion reference is not close to PTAT
     - gm of Q1 follows the reference's spread over the corners
     - minor
     - the match is sized for the spread; the crossings will show the rest
     - not covered yet (step 9, crossings)
   * - C1-9
     - The drop Rb Ib shifts Q1's current with beta
     - Q1 runs below the mirror ratio where beta is low
     - minor
     - none yet; the current of every corner is in the ``supply_current`` row
     - not covered yet (step 9, crossings)
   * - C1-10
     - ``emitter_halved_s11`` may be caught at ss only
     - halving ``nx`` leaves S11 near the limit
     - minor
     - both entries are kept; the signoff fault run decides
     - not covered yet (step 6)
   * - C1-11
     - ``enable_pulldown_wide`` is a sure miss
     - 10 fF more on the 2 pF of ``vbn``, which CDEC (36 um by 36 um) sets
     - minor
     - the design is not weakened; the miss will be listed
     - not covered yet (step 5)

4 Review of the post-layout change
==================================

The plan changed after a Magic extraction of the first layout, made outside
the project, and the review of that change found the cases below. The table
names the test or run of the project that covers each, or the step that
will.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR16
     - The drawn wiring breaks gain and match
     - 561 fF outside the transformer in Metal2 channels; 8.7, 7.6 and 9.5 dB of gain at tt, ss and ff
     - serious
     - local RF routes on Metal5 and TopMetal1 at the transformer's terminals; a wiring budget per RF net; the design centred on the extracted netlist
     - signoff ``pex`` and every ``spec`` row on the netlist of ``make extract``; ``test_extract.py::test_wiring_budget``
   * - DR17
     - Stability rests on winding loss
     - K 0.32 at ff with 7.5 mohm/sq windings
     - serious
     - winding resistance follows ``tm2_sheet``; the base path is damped at its cause by the base divider and the de-Q resistor of section 5
     - ``stability_k`` row; goal on ``spec.stability_k`` (at least 1.2); crossings study at k 0.6 and 0.8
   * - DR18
     - Mismatch at ss fails on the schematic
     - 12 of 40 samples below 12 dB at ss
     - serious
     - mismatch rows at every corner in the lock; gain target 12 dB plus three sigma
     - ``gain_mc`` row; goal on ``spec.gain_3sigma``
   * - DR19
     - The model's winding capacitance is low
     - 110 and 142 fF against Magic's 130 and 178 fF
     - minor
     - the model counts the fringe of winding edges that face a neighbouring turn
     - ``test_transformer.py::test_capacitance_against_windings_extraction``, within 10 %; ``test_extract.py::test_primary_winding_against_hand``
   * - DR20
     - The reference leaks when disabled
     - 148 nA at ss
     - minor (stretch row)
     - RREF returns to ``enb`` (section 6); 0.45, 7.5 and 0.36 nA at tt, ss and ff
     - ``off_current`` stretch row
   * - DR21
     - An in-band output damper costs gain
     - 1 kohm in series with 0.9 pF at ``rf_out``
     - serious
     - RD and CD removed, and no output network added
     - ``gain`` rows at tt, ss and ff on the extracted netlist
   * - DR22
     - A resistor in series with Cb costs noise figure
     - 100 ohm adds about 0.35 dB at ss
     - serious
     - no series resistor; a de-Q resistor across the secondary and a smaller Cb with Cbg to ``vss``
     - ``noise_figure`` row; goal on ``spec.noise_figure`` (at most 5.0 dB)
   * - DR23
     - 13.5 dB nominal leaves the 40-sample row near chance
     - 14 % chance that a fresh draw fails at ss
     - serious
     - nominal gain at least 12 dB plus three sigma at each corner, sigma measured on the extracted netlist
     - goal on ``spec.gain_3sigma`` at the 15 points
   * - DR24
     - A flat 10 fF per-net budget can't hold where a MIM plate sits
     - a 1 pF plate puts 7.6 fF on its net
     - serious
     - plates counted apart and put on the insensitive side; budgets by sensitivity; coupling between RF nets at most 3 fF
     - ``test_extract.py::test_wiring_budget``; ``test_render.py::test_mim_bottom_plates_on_the_insensitive_side``
   * - DR25
     - Supply headroom was stated at typical
     - the reference current rises about 18 % at ss
     - minor
     - headroom stated at ss, and the mirror ratio chosen so that 40 samples at ss stay under 300 uA
     - ``supply_current`` and ``supply_current_mc`` rows
   * - DR26
     - signoff's half-capacitance check can't see a lost copy
     - the windings alone hold more than half
     - minor
     - each net's capacitance is held to the sum of its two copies
     - ``test_extract.py::test_sum_of_copies``, ``test_sum_of_copies_sees_a_lost_copy``; fault ``extraction_copy_dropped``
   * - DR27
     - A mirrored transformer passes LVS
     - terminals 1 and 3 swap, and the extraction connects by name
     - minor
     - orientation and winding-sense check from the GDS
     - ``make check-layout`` (``layout/check_layout.py``); ``test_check_layout.py``; fault ``transformer_mirrored``
   * - DR28
     - ``tm2_sheet`` units and scope
     - dividing by 14.5 makes R 1000 times small; a ``.subckt`` default shadows the corner
     - minor
     - divide by 0.0145, no default
     - ``test_transformer.py::test_resistance_follows_corner``, ``test_resistance_without_sheet_fails``

5 Review of the second change: base divider
===========================================

Without the output damper, the fixes of section 4 did not reach K 1.2 at ff
on the schematic. Scratch runs with an estimate of the wiring gave K 0.08 at
ff and 0.24 at tt for the hand point without RD and CD, 0.78 at ff with Cb
shrunk to 5 um square, and less than 0.1 more from 2 to 8 kohm across the
secondary. The design therefore changed: Cb shrank and a new MIM, Cbg, joins
the base to ``vss``, so the base sees a low, capacitive impedance from 1 to
10 GHz and takes about a quarter of the secondary voltage; Rdq de-Qs the
secondary; RD and CD are gone; the mirror ratio rose so that the current pays
for the lost base boost. A fresh reviewer who had only the requirements and
the changed plan worked the cases below by hand, on the sizes first proposed
(Cb 7 um, Cbg 12 um, Rdq 8.5 kohm, M1 8 um by 0.13 um, Rsp 2 um by 8 um,
Cin 38 um, mirror ratio 7). The point was then moved on the extracted netlist
to the sizes of ``spec/lna24.toml`` (Cb 8 um, Cbg 11 um, Rdq 0.5 um by 12 um,
M1 12 um by 0.13 um, Rsp 2 um by 6 um, Cg 8 um, Cin 38 um, RFB 0.5 um by
45 um, ``nx`` 8, mirror ratio 5). The figures in the last two columns come
from ``signoff sim`` on that point.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3-1
     - No allowance for current mismatch
     - 255 uA at ss with a current sigma of 8 to 12 % leaves 40 samples under 300 uA by chance; a scratch run at mirror ratio 7 gave 306 uA at ss over 40 samples
     - serious
     - the kit's npn13G2 carries a 10 % area mismatch per device whatever its size, which sets the spread; with every row run from -40 to 125 C the row is open (``lna24:spec:supply_current_mc``) until the bias is redesigned
     - ``supply_current_mc`` row
   * - R3-2
     - Noise figure over the target
     - 5.05 dB at ss on the schematic, before extraction
     - serious
     - Cbg, Rdq and RFB were moved on the extracted netlist against NF at ss and K at ff; with the wiring resistance and the via arrays of section 7 the target is missed (section 7, RC-4)
     - ``noise_figure`` row; goal on ``spec.noise_figure``
   * - R3-3
     - ``sp`` is not near 1.05 V, which takes headroom from Q1
     - Rsp of 4 squares drops 0.22 V at 211 uA, and M1 at 8 um needs 0.55 to 0.65 V
     - minor
     - Rsp of 3 squares and M1 of 12 um; ``rf_out`` is 0.386 V at ss and 0.501 V at ff
     - ``test_design.py::test_sp_operating_point_equals_dc`` (``rf_out`` above 0.35 V at tt and ss)
   * - R3-4
     - Mirror ratio 7 cannot be built with an even ``nx``
     - ``nx`` 7 is odd, ``nx`` 14 is over the kit's limit
     - minor
     - the ratio is the MOS mirror MP3/MP2; ``nx`` of Q1 is 8 and of the replica 1
     - ``test_spec.py::test_odd_emitter_count``, ``test_mirror_ratio_is_copies_of_the_unit``
   * - R3-5
     - The plan's equations do not hold the divider
     - Q1 sees about (1 + 0.25 T), so a seed sized with (gm_Q1 + gm_M1)(1 + T) gets about 64 % of the current needed
     - minor
     - the plan itself is not the project's to edit; the seed must use gm_Q1 (1 + c T) + gm_M1 (1 + T) and model Cbg and Rdq
     - not covered yet (step 2, ``unbuilt:command:seed`` states the rule)
   * - R3-6
     - The wiring estimate is below the budget
     - 8 fF against the 10 fF budget costs about 0.13 dB at ss
     - minor
     - the point was moved on the extracted netlist itself
     - every ``spec`` row on the netlist of ``make extract``
   * - R3-7
     - delta is not reported
     - the least K is given without the greatest delta
     - minor
     - delta is printed with K at every corner (0.81, 0.76 and 0.83 at tt, ss and ff after extraction)
     - ``stability_delta`` row

6 Review of the third change: reference resistor returned to ``enb``
=====================================================================

Disabled, the block drew 150 nA at ss, 142 nA of it from the cut-off device
MC1 through the reference NMOS MN2, off but 32 um wide at 125 C, and RREF to
``vss``. RREF now returns to ``enb``, the output of the enable inverter, so
disabled the source of MN2 rises to ``vdd`` with its drain and MN2 has no
voltage left to leak through. Enabled, MIN holds ``enb`` at ``vss`` and its
on-resistance adds to RREF. A fresh reviewer who had only the requirements
and the changed plan (MIN 4 um, RREF 39.7 um) worked the cases below with
ngspice decks of the bias cell and a stand-in core. The block then took the
fixes of B5 and B7 (MIN 1 um with RREF 38.5 um, MS3 1 um by 2 um, MS2 4 um
by 0.5 um). The figures in the last two columns come from ``signoff run`` on
the extracted netlist unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - MIN's on-resistance adds to RREF
     - at 4 um, 158, 201 and 141 ohm at tt, ss and ff; the reference moves by under 0.4 % and its spread over corners is unchanged
     - none
     - RREF shortened to 38.5 um for MIN at 1 um; supply current 219.5, 233.5 and 208.7 uA at tt, ss and ff (218.8, 234.0 and 207.9 before)
     - ``supply_current``, ``supply_current_mc`` and ``gain`` rows
   * - B2
     - Start-up through the new path
     - none found: the reference started at seven corners and crossings, after slow ramps of ``en``, and after off-gaps of 5 to 300 ns
     - none
     - none needed
     - ``turn_on`` row at tt, ss and ff (0.163, 0.176 and 0.148 us)
   * - B3
     - The planted pull-down fault
     - MEN at 5 um moves the bias cell's 90 % time from 108.0 to 108.3 ns at tt
     - none
     - the predicted miss stands
     - signoff ``faults``; the full ``ton`` bench gives the same turn-on time to six digits, listed as ``lna24:faults:enable_pulldown_wide``
   * - B4
     - ``enb`` is part of the reference's ground
     - a voltage between MIN's source and the ``vss`` of MN1 and QR moves Q1's current by 1.1 % per mV at tt; 220 uA through 10 ohm of shared Metal1 would move it 2.4 %
     - minor
     - MIN sits in the bias cell's NMOS row beside MN1, on the bias cell's own substrate ties
     - the extraction carries the wiring resistance of every net, ``vss`` and ``enb`` included; ``supply_current`` row on that netlist
   * - B5
     - Leak left at the fast and hot crossing
     - 93.6 nA at ff and 125 C in the bias cell, 44 nA of it through MS3 and 37 nA through MIN at 4 um
     - minor (stretch row)
     - MIN at 1 um, MS3 at 1 um by 2 um; 0.45, 7.5 and 0.36 nA at tt, ss and ff
     - ``off_current`` stretch row; the hot crossings are not run yet (``unbuilt:study:crossings``)
   * - B6
     - The inverter's threshold fell with MIN at 4 um
     - with ``en`` at 0.3 V the block drew 1.37 uA at ss
     - minor
     - MIN at 1 um; the ``off`` bench also prints the current with ``en`` at a tenth of ``vdd`` (1.09, 10.2 and 0.58 nA at tt, ss and ff)
     - ``off`` bench figure ``ioff_en_low_na``; the limit on the low level of ``en`` waits for the datasheet (``unbuilt:view:datasheet``)
   * - B7
     - The start-up branch stays on when cold, before this change too
     - at ss and -40 C, ``st`` sat at 0.81 V and MS3 added 8 % to the reference, 20 % to Q1's current
     - minor
     - MS2 at 4 um by 0.5 um; ``st`` is at most 21 mV at tt, ss, ff and at -40 C for tt and ss on the schematic. MS1 was kept at 10 um, because 20 um slowed turn-on at ss from 0.176 to 0.242 us
     - ``test_bias.py::test_start_up_branch_is_off_when_running``, and ``test_start_up_branch_of_the_earlier_sizes_stays_on_when_cold`` for the earlier MS2

7 The wiring resistance
=======================

The plan's review of its third change (DR29 to DR41) found the RF taps to be
single-cut stacks that the capacitance-only extraction could not see. The
layout now has a via array at every RF tap and level change, and the
extraction carries the wiring resistance in the kit's three styles. The
first rows below give the test or run that covers the plan's findings on
that. The rows after them were found while the change was built. Their
figures come from ``signoff sim ... --samples 0`` on the R and C netlist, at
ss and 125 C unless a row says otherwise, of the project or of a scratch
copy with the one change that the row names.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR29
     - The RF taps are single-cut stacks, which the extraction can't see
     - 66.4 ohm in series with Q1's emitter and 80.9 ohm with its base at ss
     - serious
     - via arrays at every RF tap; wiring R and C at each corner's style, chosen by ``via_cut``
     - ``test_extract.py::test_resistance_budget`` (budget per RF net at ss), ``test_wiring_carries_resistance``; every ``spec`` row on the R and C netlist
   * - DR30
     - Labels heal opens in the wiring copy
     - two unconnected bars with one label extract as one node
     - serious
     - one label a net, at one device pin or the port; a net without a label on a device fails the join
     - ``test_copies.py::test_cut_route_is_refused``; ``test_extract.py::test_unlabelled_net_on_a_device_is_a_cut_route``
   * - DR31
     - The HBT cards, ``Nx`` and emitter net come from the schematic
     - a Q1 drawn with another ``Nx`` simulates as designed
     - minor
     - stub cells at the drawn HBT pins, ``Nx`` counted from the emitter windows
     - ``test_copies.py::test_drawn_emitter_count_reaches_the_netlist``; ``test_extract.py::test_emitter_drawn_on_another_net_fails``
   * - DR38
     - 2 ohm on ``rf_in`` costs 0.17 dB of noise figure
     - R/Rs adds straight to the noise factor
     - minor
     - ``rf_in`` held to 0.5 ohm and ``e`` to 1 ohm
     - ``test_extract.py::test_resistance_budget``; ``noise_figure`` row
   * - RC-1
     - The RF ground ran through the bias wiring
     - with the ``vss`` port on a bias spine, 14.4 ohm lay between LC and the bench's ground and 20.3 ohm between LC and the shunt cap of the base divider; 12.53 dB and 5.67 dB
     - serious
     - ``vss`` port on the TopMetal2 strap of LC, the shunt cap's bottom plate strapped to it on TopMetal2; 13.34 dB and 5.09 dB
     - ``gain`` and ``noise_figure`` rows
   * - RC-2
     - extresist counts a net's capacitance twice
     - ``rf_in`` took 10.26 fF to substrate against the 4.29 fF of Magic's netlist without resistance, because each node's share comes on top of the net's whole capacitance
     - serious
     - the capacitance comes from Magic's netlist without resistance, at the node the label names
     - ``test_extract.py::test_sum_of_copies`` in each style
   * - RC-3
     - An rppd head's poly contact counts twice
     - one contact of 15 ohm (20 ohm at ss) at each end of a 0.5 um rppd, which the kit's model holds in its end resistance of 70 ohm
     - minor
     - the join takes out a head contact that meets its end alone and scales with the styles as a poly contact does; transistor pins are taken past their contacts for the budget
     - ``test_extract.py::test_join_leaves_out_the_head_contact_of_a_resistor``, ``test_join_keeps_a_resistor_end_that_scales_as_metal``, ``test_a_transistor_pin_is_past_its_contacts``
   * - RC-4
     - The noise-figure target is missed at ss and 125 C
     - 5.09 dB against 5.0 dB, 0.09 dB above the capacitance-only point of the earlier layout, mostly from the wider metal of the via arrays
     - minor (the specification's 5.5 dB holds)
     - not fixed: Cbg 10 um (5.00 dB, K 1.21 at ff), RREF 36.5 um (5.00 dB, 382 uA at ff and 125 C), RREF 36 um (4.98 dB, K 0.99 at ff with k 0.6) and mirror ratio 6 (4.85 dB, 421 uA, S11 -11.7 dB at ff) each trade the target for K, the stated-k case or the supply current
     - goal on ``spec.noise_figure``, met after the change of section 8
   * - RC-5
     - signoff rewrites an extracted netlist and moves its ``.if`` lines to the top
     - a netlist with one ``.if`` branch per style took the ``.else`` branch at every corner
     - serious
     - each wiring element carries its typ value and a scale per style, selected by ``via_cut``; a ``via_cut`` of no style stops ngspice
     - ``test_extract.py::test_ngspice_takes_the_style_of_via_cut``

8 Review of the fourth change: the stack-current loop
======================================================

The crossings run found the supply current over its limit at ff and 125 C,
and the plan replaced the replica bias by a DC loop that holds the drop
across part of Rsp against a reference drop. A first version of the change
fed a degenerated replica HBT from a mirror of the reference and a trim
device driven by a one-stage amplifier. It was reviewed by a reviewer who
had only the requirements and the changed plan, on a transistor-level
version of its own (rows R1 to R11). Its findings changed the design to the
one that was built, which was reviewed again in the same way (rows S1 to
S9). The second review saw it with CC of 28 um, Cbg of 11 um and an input
pair 20 um long. Rows S2 and S7 changed CC and the pair, and Cbg went to
10 um for margin on the noise-figure target. Row L1 was found while the
change was built. The figures of the fixes come from ``signoff sim`` and
``make loop`` on the schematic, and from ``signoff run`` on the R and C
netlist where a row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 20 28 7 20 20

   * - Ref
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The coarse feed can't stay below the replica's need and also bring most of the stack
     - the need spreads from 3.11 to 3.63 times the reference current; a coarse feed 2 % over the need rails the trim and runs 343 uA at ff and 125 C
     - serious
     - no replica and no coarse feed; the second stage of the amplifier drives ``vbn`` and Q1's base through Rb directly
     - ``test_loop.py::test_sensed_drop_follows_the_reference`` at the 15 points; ``supply_current`` and ``supply_current_mc`` rows
   * - R2
     - The loop gain collapses where the trim carries little current
     - 1.7 at ff and 125 C with 0.26 uA of trim (sample 73)
     - serious
     - no trim device; the loop gain at low frequency is 36 to 60 dB at every point
     - ``test_loop.py::test_loop_margins_at_every_corner`` (at least 30 dB and 45 degrees); ``make loop``
   * - R3
     - Turn-on is slow and overshoots at enable
     - the stack settles within 10 % in 0.60 to 1.05 us and peaks at 3.2 to 6.6 times its final value
     - serious
     - the second stage's input is held at ``vss`` while disabled, which leaves the Miller capacitor near its operating charge, and the reference is small enough to start in about 0.1 us; turn-on is 0.31 to 1.00 us on the R and C netlist. The overshoot is not fixed (row S4)
     - ``turn_on`` row; ``test_bias.py::test_enable_overshoot_stays_under_twice_the_final_current`` (listed miss)
   * - R4
     - The amplifier has either headroom or low offset at a common mode near ``vdd``
     - a 4/8 pair keeps 0.043 V of drain-source voltage at -40 C and reads the Rsp drop up to 18.6 % high
     - serious
     - a long narrow pair (1/20) in strong inversion keeps its tail low, and a second stage matched to the load's current density leaves a systematic offset of 1.7 mV at most
     - ``test_loop.py::test_sensed_drop_follows_the_reference`` (2 mV at the 15 points); ``supply_current_mc`` row
   * - R5
     - The reference drop carries a MOS-corner term through the NMOS copies
     - the tap sink copies 2.46 to 2.87 times the reference current instead of 2; ff over ss at 125 C is 1.30 to 1.42
     - moderate
     - the drop is taken across the PMOS multiplier's own resistor from ``vdd``, with no copy; ff over ss at 125 C is 1.28, of which 1.22 is the rppd corner
     - ``supply_current`` and ``noise_figure`` rows; crossings study
   * - R6
     - The supply budget fails at ff and 125 C over the mismatch samples
     - 18 of 200 samples above 300 uA
     - serious
     - the bias takes about 13 uA without the replica; 274.3 uA at ff and 125 C and 287.9 uA at most over the 600 samples of ``signoff run``
     - ``supply_current`` and ``supply_current_mc`` rows
   * - R7
     - Cb and Cbg sit on ``vbn`` below 55 MHz, so the second pole of the loop is low
     - 3.5 MHz with 15 kohm at ``vbn``; 30 to 37 degrees with CDEC of 10 pF
     - moderate
     - Miller compensation (CC about 1.9 pF with RZ about 42 kohm) and CDEC of about 0.9 pF; least phase margin 71.4 degrees at ff and -40 C
     - ``test_loop.py::test_loop_margins_at_every_corner``; ``make loop``
   * - R8
     - The tap sink and tail leak while disabled
     - 0.38 to 3.9 uA at ff and 125 C
     - moderate (stretch row)
     - every path of the bias cell has a switch at its ``vdd`` and its ``vss`` end, and the wide PMOS devices sit in wells on the switched nets
     - ``off_current`` row; ``off`` bench of the crossings study at ff and 125 C
   * - R9
     - The kit's PSP model gives a wide single finger about the current of a 10 um one
     - 26 um in one finger gives 1.565 uA against 3.97 uA with three fingers
     - moderate
     - every MOS finger of the bias is at most 10 um wide, and the spec reader refuses a wider one (row S7)
     - ``test_spec.py::test_finger_width_past_the_model_range``
   * - R10
     - The least current is at -40 C, where NF and gain were not run
     - 120 uA at ss and -40 C
     - minor
     - every binding row runs at -40, 27 and 125 C; NF at -40 C is 2.3 to 2.9 dB
     - ``noise_figure`` and ``gain`` rows
   * - R11
     - Text and sizing errors of the first version
     - two copies named as one, a budget sum of 270 uA given as 272
     - minor
     - the plan's section was rewritten for the built design
     - none needed
   * - S1
     - Turn-on misses 2 us at -40 C, because the first stage's output floats while disabled
     - 3.1 us to within 20 % of the final current at ss and -40 C, with Miller capacitor hung from the floating node
     - serious
     - the Miller capacitor hangs from ``o1`` behind the switch MSO, and ``o1`` and ``vbn`` are held at ``vss`` while disabled, so the capacitor starts at the same charge after a short or a long disable
     - ``turn_on`` row at the 15 points; a re-enable after a short disable is not run
   * - S2
     - The phase margin falls below 45 degrees, and nothing checks it
     - 31.4 degrees at ff and -40 C with the reviewer's core (Cb and Cbg 1.95 pF)
     - serious
     - CC raised to 36 um (about 1.9 pF); with the block's own base divider the least margin is 71.4 degrees at ff and -40 C; the loop margins are a project check
     - ``test_loop.py::test_loop_margins_at_every_corner``, ``test_margin_macro_against_a_two_pole_loop``; ``make loop``
   * - S3
     - The off current misses the stretch row at ff and 125 C
     - 100.6 nA, 52.7 nA of it gate tunnelling of the input pair, whose gates sit at ``vdd`` while disabled
     - moderate (stretch row)
     - not fixed: a switch at each input gate would sit in the loop's sensing path; 8.56 nA at the locked stretch point (ss_lowres, 125 C)
     - ``off_current`` row; row ``khoret:crossings:ff_high_passives_hot`` of the open items
   * - S4
     - The stack current overshoots at enable
     - 663 uA at ff and 125 C, 2.5 times its final value, for 0.26 us
     - moderate
     - not fixed: the tries are in the open items
     - ``test_bias.py::test_enable_overshoot_stays_under_twice_the_final_current`` (listed misses)
   * - S5
     - The input pair sits at the edge of saturation at -40 C, and the base current costs offset
     - first-stage gain of 7.4 at -40 C; 1.96 mV of offset at ss_lowres and 125 C
     - moderate
     - not fixed: a folded first stage would need its own review; the sensed drop stays within 2 mV of the reference at every point
     - ``test_loop.py::test_sensed_drop_follows_the_reference``; ``supply_current`` and ``noise_figure`` rows
   * - S6
     - The reference drop carries the drain mismatch of MN1 and MN2
     - MP1 carries 1.12 to 1.24 times MP2's current, so the drop is 7.6 to 13.4 % above n VT ln 8
     - minor
     - not fixed: the error is inside the supply and noise rows at every corner
     - ``supply_current``, ``supply_current_mc`` and ``noise_figure`` rows
   * - S7
     - The input pair's length lies outside the model's range
     - 20 um against the PSP card's 0.13 to 10 um
     - minor
     - each input device is two 1/10 halves in series, MS1 is 10 um long, and the spec reader refuses a MOS length over 10 um and a finger over 10 um wide
     - ``test_spec.py::test_mos_length_past_the_model_range``, ``test_finger_width_past_the_model_range``
   * - S8
     - The plan's budget and fault sections still describe the replica
     - "Replica and reference current 35 uA" in the budgets, the replica charging ``vbn`` in the fault section
     - minor
     - the README describes the built bias; the plan's text is not the project's
     - none
   * - S9
     - The loop moves the stack current after the two tones of the IIP3 bench start
     - 6.3 % lower at 0.2 us with two tones of -15 dBm at tt and 27 C
     - minor
     - not fixed: the bench's window starts 100 ns after the tones, and IIP3 is a stretch row
     - ``iip3`` row
   * - L1
     - The transient benches of the new bias take 2.7 times as long, and CI passed 60 minutes on 2 cores
     - the ``ton`` run at tt and 27 C took 120 s against 44 s before, because the extraction lists each finger of the bias's PMOS devices as an instance (85 MOS against 32)
     - serious
     - fingers of 10 um at most instead of 5 um (57 MOS); the run takes 94 s
     - CI time printed by ``.ci/run``
