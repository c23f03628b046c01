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
     - ``test_design.py::test_resistance_at_e_is_rb`` (listed miss: 64 ohm at tt against 75 ohm); ``input_match`` row at every corner
   * - DR2
     - Gain budget leaves out the loss at ``e``
     - 10.6 to 11.4 dB at tt and 10.2 dB at ss with RB = 150 ohm
     - serious
     - Gm = (1 - RB G_loss)/sqrt(Rs RB), with the winding Q falling with the metal's temperature coefficient
     - ``test_design.py::test_gain_against_hand_estimate`` at tt, ss and ff, with the device capacitances of the kit models at the operating point and the measured resistance at ``e`` (listed misses at tt and ff, 1.57 and 2.24 dB above the bench); ``test_hand_estimate_follows_doubled_output_capacitance``; ``gain`` row at ss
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
     - ``test_transformer.py::test_capacitors_present_and_removed``, ``test_capacitance_hand_seed``, ``test_admittance_at_10ghz``; the comparison with Magic is not covered yet (step 4, the extraction)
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
     - not covered yet (step 5, listed as ``unbuilt:fault:enable_pulldown_wide``)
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
     - not covered yet (step 5, the ``ton`` bench)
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
     - not covered yet (step 5, the ``ton`` and ``iip3`` benches with their fixed steps)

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
     - the winding resistance follows the lock's ``tm2_sheet``, so ff is judged at the low end; still open, with the tries and their figures in ``signoff/pending``
     - ``stability_k`` row at ff (open); ``test_transformer.py::test_resistance_follows_corner``, ``test_resistance_at_ff_against_winding_length``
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
     - the NF of the benches includes RD; the point meets 5.5 dB at ss with 0.1 dB to spare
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
     - still open until the extracted netlist exists
     - ``gain`` row on the extracted netlist (open)
   * - C1-6
     - The match rests on a near-cancellation at ``e``
     - the interwinding capacitance moves S11 at ff
     - minor
     - the model is compared with Magic at the chosen geometry, and Cin is re-centred after extraction
     - not covered yet (step 4)
   * - C1-7
     - Headroom of Q1
     - ``rf_out`` near saturation of Q1 at ss
     - minor
     - M1 and Rsp were resized; ``rf_out`` is 0.48 V at ss (``make sim BENCH=dc CORNER=ss``)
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
