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
     - ``test_design.py::test_gain_against_hand_estimate`` at tt and ss; ``gain`` row at ss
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
     - ``test_transformer.py::test_capacitors_present_and_removed``, ``test_capacitance_hand_seed``, ``test_admittance_at_10ghz``; the comparison with Magic is not covered yet (step 6)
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
     - not covered yet (step 7, listed as ``unbuilt:fault:enable_pulldown_wide``)
   * - DR7
     - ``emitter_halved_s11`` may not fail the input match
     - halving ``nx`` moves ``e`` from 75 to about 125 ohm, about -12 dB
     - serious
     - both emitter entries kept; ``nx`` is even (6 at the hand point)
     - not covered yet (step 7); the spec file refuses an odd ``nx`` (``test_spec.py::test_odd_emitter_count``)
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
     - not covered yet (step 3, the ``ton`` bench)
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
     - the benches end a run on a non-finite figure (``test_benches.py::test_bad_figures_fail``); the objective tests are not covered yet (step 5)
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
     - ``test_design.py::test_sp_operating_point_equals_dc`` checks ``rf_out`` above 0.35 V; the crossings are not run yet (step 7)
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
     - not covered yet (step 4, the engine test with a non-converging deck)

2 Second review of the plan
===========================

A second reading of the plan gave the cases below.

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
     - at 125 C a printed 5.5 dB is a true 6.5 dB
     - serious
     - the source resistor is noiseless and F = 1 + Vn_out^2 / (4 k 290 K Rs Av^2)
     - ``test_benches.py::test_noise_figure_of_attenuator`` at 27 C and 125 C against 1 + (L - 1) T / 290
   * - R2-2
     - The optimiser drives the design onto the limits
     - 12.0 dB at ss scores best, and half of 40 mismatch samples then miss 12 dB
     - serious
     - a guard for mismatch and extraction off each margin, and 40 samples before the point is written
     - not built yet (step 5); the rule stands in the ``unbuilt:command:size`` row
   * - R2-3
     - A resumed study can mix results of an older circuit
     - a rerun after a model change reopens 200 stale trials
     - serious
     - a study is named by a hash of its inputs and resumes only on an exact match; the winner is simulated again
     - not built yet (step 5); the rule stands in the ``unbuilt:command:size`` row
