Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
set of cases came from a later reading of the plan. Each finding is kept here with the run that
now covers it. Figures are from the schematic netlists at the five corners of the locked limits
(``signoff run signoff/khamix.toml``) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - S11 budget of 265 fF cannot hold 50 mS: at tt and 8 GHz the gates load about 354 fF.
     - blocks s11
     - The case holds and is worse: the kit's overlap Cgd is 0.42 fF/um, so 3.05 mA per side
       with the gm that meets function_tt loads 487 fF. No fix keeps the main function, so the
       s11 row is open with its attempts recorded (input capacitance note).
     - ``sparam`` at every corner: -5.82 dB worst. ``benches/blocks/gm_ac.sp`` (term plus gm, AC)
       prints 487 fF per side at 8 GHz, tt.
   * - 2
     - Eta at 7656 MHz is 0.45 to 0.6, not 0.65.
     - blocks conversion_gain
     - The case holds: 0.55 at tt and 0.51 at ss_hot_bcs. Wider switches (96 um) and no
       neutralization raised it; the shared drain (0.66 to 0.69) is the largest loss.
     - ``losses`` bench at tt and ss_hot_bcs (gain loss chain note); ``conversion`` at every
       corner.
   * - 3
     - The worst gain corner, ss with bcs passives at 85 C, was not in CI.
     - blocks conversion_gain
     - Corner ss_hot_bcs is in the locked limits.
     - ``conversion`` at ss_hot_bcs: 4.81 dB at 7656 MHz, the worst of all corners. Open.
   * - 4
     - The plan's gain arithmetic was off by 0.4 dB.
     - minor
     - Budget recomputed in the plan.
     - None needed.
   * - 5
     - IF flatness had no margin at ss_hot.
     - costs margin
     - IF parasitic held small: the switch and load drains, and 50 fF of estimated wire per
       side.
     - ``conversion`` at every corner: -0.79 dB worst (ss_cold, 3432 MHz). The extracted core
       and the model's IF impedance come later.
   * - 6
     - CMFB margin set at tt does not survive ff_cold; the rhigh sense pole falls at ss_cold.
     - blocks cmfb_phase_margin
     - 4 pF dominant pole at the OTA output, input pair in moderate inversion, sense divider
       pole 387 MHz at ss_cold (27 times the crossover).
     - ``cmfb`` at every corner in both quad states and both forms of the next stage: 72.7
       degrees worst (ff_cold).
   * - 7
     - The 20 GHz S11 check either fails or cannot fail.
     - minor
     - The gate-side conductance without the termination is printed as ``gin_min_ms`` and held
       at -5 mS or more by a project row. The transconductor has no neutralization (the
       neutralization note), so the planned runs at 1.0, 1.15 and 2.0 times Cgd no longer
       apply.
     - ``sparam`` at every corner: 0.97 mS worst.
   * - 8
     - Block decks cannot reach the LO states that the model needs.
     - blocks the model rows
     - The quad has two bias ports, VLOBP and VLOBN, joined in ``khamix_core``.
     - ``cmfb`` uses them for its one-pair-on state. The model's self-tests come with the
       model and are listed in ``signoff/pending``.
   * - 9
     - The source node cannot follow the LO.
     - costs margin
     - The model will take switching and division from a periodic transient.
     - ``losses`` prints the share of the LO period with both switches of a pair under 5% of
       the sink current: 2.2% to 8.1%. The model comes later.
   * - 10
     - One quad state cannot stand for eta in the model.
     - blocks model_agreement
     - Frozen phases weighted by the switching function, or the periodic transient.
     - With the model, listed in ``signoff/pending``.
   * - 11
     - The start-up bench with the LO running is the longest run.
     - costs CI time
     - Supply ramp with the LO balanced, LO on for the last 50 ns only.
     - ``startup``: about 22,000 time points at tt. ``.ci/run`` prints its wall time.
   * - 12
     - The LO amplitude depended on a reading of 0 dBm into 100 ohm.
     - minor
     - 0.447 V peak EMF per side from 50 ohm, gates unterminated.
     - Source values of every transient bench.
   * - 13
     - The model's IIP3 leaves out the LO-driven state and the IF swing, so IIP3 could pass
       in the model and miss at ss_cold.
     - blocks iip3_model
     - The transistor two-tone now runs at every corner under a project row. The model's
       third-order terms must come from an LO-driven two-tone of gm, quad and load with CMFB
       bias and the IF load; that rule stands in its pending row.
     - ``twotone`` at every corner: -0.75 dBm worst (ss_hot_bcs), so the case did not occur on
       transistors. At tt a run at reltol 1e-5 and a 1 ps step gave +0.41 dBm against +0.42, so
       the IM3 bins stand clear of numerical noise. Model not built yet.
   * - 14
     - CMFB margin was planned without the next stage's common-mode capacitance; 2 pF per
       side to ground could take it to about 25 degrees.
     - blocks cmfb_phase_margin
     - The ``cmfb`` bench runs the floating 1 pF and 2 pF per side to ground, and reports the
       worse; a project row holds the grounded form on its own.
     - ``cmfb``: the grounded form is the worse at every corner, 77.5 against 86.1 degrees at
       tt and 72.7 at ff_cold. The case held in direction but not in size.
