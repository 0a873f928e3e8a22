Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, a second set
of cases came from a later reading of the plan, and the revision after the first circuit (a
smaller transconductor and a negative capacitance on the IF) was reviewed the same way. Each
finding is kept here with the run that now covers it.

Two runs give the figures, both at the five corners of the locked limits. "Schematic" is
``signoff sim`` of every bench on the schematic netlists with estimated wire loads, made just
before the core was drawn. "Extracted" is the same set of benches on the drawn core's
extracted netlist (``make extract``), which is what ``signoff run signoff/khamix.toml``
simulates. Another run is named where one is used. Both were made with the transconductor
at 2.14 mA a side. The bias now sets 2.65 mA (noise figure note), and the model's figures
below come from the model bench at the five corners at that current, run by ``make plots``.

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
     - The case held and was worse in the first circuit (487 fF, S11 of -5.8 dB), because the
       kit's overlap Cgd is 0.42 fF/um. The revision gives up the 50 mS: the transconductor is
       sized for about 280 fF (finding 13) and the gain is taken back at the IF (finding 14).
     - ``sparam`` at every corner: -9.28 dB worst on the schematic (ss_cold), -11.09 dB
       extracted (ff_cold). ``gm_ac`` prints 248 to 272 fF per side at 8 GHz on the schematic.
   * - 2
     - Eta at 7656 MHz is 0.45 to 0.6, not 0.65.
     - blocks conversion_gain
     - The case held in the first circuit (0.55 at tt). In the revision the budget carries
       gm_eff and eta_q apart, and eta_q is 0.81 to 0.83 at 7656 MHz, near the 0.84 to 0.86 of
       the budget.
     - ``losses`` at tt and ss_hot_bcs, schematic (gain loss chain note); ``conversion`` at
       every corner.
   * - 3
     - The worst gain corner, ss with bcs passives at 85 C, was not in CI.
     - blocks conversion_gain
     - Corner ss_hot_bcs is in the locked limits.
     - ``conversion`` at ss_hot_bcs stays the worst corner: 8.98 dB on the schematic and 9.21 dB
       extracted, at 7656 MHz.
   * - 4
     - The plan's gain arithmetic was off by 0.4 dB.
     - minor
     - Budget recomputed in the plan.
     - None needed.
   * - 5
     - IF flatness had no margin at ss_hot.
     - costs margin
     - The negative capacitance lets the pole stay near 500 MHz with Reff near 215 ohm
       (finding 14). The IF risers of the drawn core are 98 um long and carry about 111 fF
       per side in all.
     - ``conversion`` at every corner: -0.68 dB worst on the schematic and -0.61 dB extracted
       (ss_hot_bcs, 3432 MHz). ``if_port`` prints the pole, 469 to 517 MHz on the schematic.
   * - 6
     - CMFB margin set at tt does not survive ff_cold; the rhigh sense pole falls at ss_cold.
     - blocks cmfb_phase_margin
     - 4 pF dominant pole at the OTA output, sense divider pole far above the crossover. With
       the raised common mode the input pair is 0.5/1 um (finding 16).
     - ``cmfb`` at every corner in both quad states and both forms of the next stage: 82.6
       degrees worst on the schematic and 82.7 extracted (ff_cold). The loop bench is built
       from the schematic blocks, because the loop is opened inside the core.
   * - 7
     - The 20 GHz S11 check either fails or cannot fail.
     - minor
     - The gate-side conductance without the termination is printed as ``gin_min_ms`` and held
       at -5 mS or more by a project row. The transconductor has no neutralization (the
       neutralization note), so the planned runs at 1.0, 1.15 and 2.0 times Cgd no longer
       apply.
     - ``sparam`` at every corner: 0.61 mS worst on the schematic (ss_hot), 0.52 mS
       extracted (ss_cold).
   * - 8
     - Block decks cannot reach the LO states that the model needs.
     - blocks the model rows
     - The quad has two bias ports, VLOBP and VLOBN, joined in ``khamix_core``.
     - ``cmfb`` uses them for its one-pair-on state. The model splits them in a copy of the
       extracted core and freezes eight LO phases. Its steering runs from 3.9% to 96.1%
       (ff_cold) and 4.6% to 95.4% (ss_hot), and its IF noise at the phase next to the LO
       crossing reads 9.3 nV/rtHz against 10.3 nV/rtHz fully switched (tt). Its IIP3 now lies
       within 0.3 dB of ``twotone`` at every corner (finding 22): -3.37 against -3.08 dBm at
       ss_cold and 0.71 against 0.58 dBm at ss_hot_bcs. Both IM3 slopes lie between 2.98 and
       3.21, and both meet the -14 dBm row with 10.9 dB or more to spare.
   * - 9
     - The source node cannot follow the LO.
     - costs margin
     - The model will take switching and division from a periodic transient.
     - ``losses`` prints the share of the LO period with both switches of a pair under 5% of
       the sink current: 0.2% to 9.0% on the revised schematic. The model sets the periodic
       transient's eta_q beside a quasi-static one from the frozen phases at 6072 MHz: 0.817
       against 0.833 at tt and 0.778 against 0.820 at ss_hot, so the source node's lag costs
       up to 0.5 dB at the slow, hot corners.
   * - 10
     - One quad state cannot stand for eta in the model.
     - blocks model_agreement
     - Frozen phases weighted by the switching function, or the periodic transient.
     - The model takes eta_q from the periodic transient and prints the division of both
       states: 0.889 balanced and 0.904 switched at tt, 0.868 and 0.896 at ss_hot_bcs. With
       the LO at 0.8 V differential on the gates, one switch fully on is the lower impedance,
       so the states come out in the other order than the hand estimate, and 2 to 3% apart
       rather than 1.45 dB. A model test swaps a stand-in quad's states and fails.
   * - 11
     - The start-up bench with the LO running is the longest run.
     - costs CI time
     - Supply ramp with the LO balanced, LO on for the last 50 ns only.
     - ``startup``: about 22,000 time points at tt, 481 ns worst settling extracted
       (ss_cold, finding 17). ``.ci/run`` prints its wall time.
   * - 12
     - The LO amplitude depended on a reading of 0 dBm into 100 ohm.
     - minor
     - 0.447 V peak EMF per side from 50 ohm, gates unterminated.
     - Source values of every transient bench.
   * - S1
     - The model's IIP3 leaves out the LO-driven state and the IF swing, so IIP3 could pass
       in the model and miss at ss_cold.
     - blocks iip3_model
     - The transistor two-tone now runs at every corner under a project row. The model's
       third-order terms must come from an LO-driven two-tone of gm, quad and load with CMFB
       bias and the IF load; that rule stands in its pending row.
     - ``twotone`` at every corner: -4.11 dBm worst on the schematic and -4.43 dBm extracted
       (ss_hot) when the bench read one period after 30 ns of settling, so the case did not
       occur on transistors. In the first circuit a tt run at reltol 1e-5 and a 1 ps step gave
       +0.41 dBm against +0.42, so the IM3 bins stand clear of numerical noise. The model's
       IIP3 comes from the whole extracted mixer with the LO running, the CMFB closed and the
       IF loaded, at -30, -25 and -20 dBm a tone, each read over two 25 ns periods through a
       Hann window and fitted for a1 and a3: -3.37 dBm worst (ss_cold). The bench now settles
       before its period (finding 22) and reads -3.08 dBm worst (ss_cold).
   * - S2
     - CMFB margin was planned without the next stage's common-mode capacitance; 2 pF per
       side to ground could take it to about 25 degrees.
     - blocks cmfb_phase_margin
     - The ``cmfb`` bench runs the floating 1 pF and 2 pF per side to ground, and reports the
       worse; a project row holds the grounded form on its own.
     - ``cmfb``: the grounded form is the worse at every corner, 83.6 against 86.7 degrees at
       tt extracted and 82.7 at ff_cold. The case held in direction but not in size.
   * - 13
     - The transconductor cannot reach 270 fF at 2.7 mA and keep the X headroom: at ss_cold the
       PMOS needs about 122 um and the gate side is about 306 fF.
     - blocks s11 or conversion_gain
     - The PMOS is sized from the X rule first (105 um), the NMOS at 63 um, 2.14 mA per side,
       later raised to 2.65 mA by the bias for the noise figure (noise figure note).
       The PMOS coupling MIM is kept whole, because a sweep gave 0.07 mS of gm_eff per fF of
       PMOS gate against 0.03 mS per fF for a wider NMOS. The gain comes back at the IF.
     - ``gm_ac`` at every corner, schematic: 248 to 272 fF at 8 GHz, gm_eff 22.7 to 27.6 mS at
       7656 MHz, X 0.143 V over the NMOS Vdsat at ss_cold. At 2.65 mA (``signoff sim`` of
       ``gm_ac``, the drawn blocks' schematic without wire loads): 236 to 261 fF, gm_eff 26.1 to
       32.3 mS, X 0.100 V over the Vdsat at ss_cold. ``sparam`` as in finding 1.
   * - 14
     - The IF pole left out the pair's own capacitance, so with a large low-density pair it
       falls to 400 MHz.
     - blocks if_flatness
     - The pair is 50 um at 5 uA/um (gN 3.7 to 4.7 mS), Cs is 0.80 pF. The pole still came out
       near 450 MHz with Reff at 240 to 260 ohm, so Reff was lowered to about 215 ohm, which
       the gain margin allowed (IF flatness note).
     - ``if_port`` at every corner: 469 to 517 MHz schematic, 476 to 527 MHz extracted, under
       the plan's 500 MHz at four corners. ``conversion``: flatness as in finding 5.
   * - 15
     - The rule that the net conductance stays positive at every frequency cannot hold, and
       stability does not need it.
     - costs margin
     - The rule is dropped. 2Cs stays under the positive capacitance per side at 70% of the
       next stage (8% under at wcs), and a kick bench holds stability.
     - ``kick`` at every corner under the project row ``nic_stability``: decay ratio 1.7e-7
       worst extracted (ss_cold), and 6.9e-8 worst at the crossings (1.1e-7 at 2.65 mA,
       crossings note).
   * - 16
     - The raised IF common mode leaves the load sources and the OTA tail at the edge of
       saturation at ss and 1.08 V.
     - costs margin
     - Common mode at 0.72 VDD, load sources 400/0.2 um (Vdsat 0.145 V at ss_cold, 0.19 V at
       the hot corners), OTA input pair 0.5/1 um.
     - ``cmfb`` at every corner (finding 6), ``twotone`` at every corner (S1). ``if_port``
       prints VDD less the common mode less the ripple at twice the LO (41 to 49 mV peak):
       0.26 V at ss_hot, against a Vdsat of 0.19 V. The OTA tail sits at 0.19 V at ss_cold
       against its Vdsat of 0.15 V (``benches/blocks/cmfb_loop.sp``).

Review of the signed-off mixer
------------------------------

The signed-off mixer was read again as a receiver uses it, and each finding was run before it
was kept. The figures below come from ``signoff run signoff/khamix.toml --only spec`` at the
five corners, on the extracted core with its fingers joined and the bias block and the
termination as schematic, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 17
     - The start-up row passed a dead mixer. With xsu0 deleted the row read 101.85 ns at tt,
       with 0.104 mA of supply current and the IF common mode at 0.68 V, because each signal
       was compared only with its own final mean.
     - blocks startup
     - The deck computes the operating point at full VDD (the supply's DC value) before the
       ramp. The post-processor takes that point as the live state only if it draws 0.5 to
       1.5 times the design current (9 mA) with its common mode within 10% of 0.72 VDD, and
       judges the supply current and the IF common mode within 1% of it. A signal still
       outside at the end of the judged run, or a target that is not live, reads the whole
       run, 1010 ns.
     - ``startup``: 323 ns at tt, 481 ns worst (ss_cold). Stand-ins whose transient stays dead,
       or whose operating point is dead, read 1010 ns (``tests/test_benches.py``), and so do
       synthetic dead waves (``tests/test_settle.py``). The planted fault
       ``startup_follower_left_out`` deletes xsu0: the operating point at tt then draws 0.104
       mA, 0.012 of the design current, and the row misses with 1010 ns (``signoff sim`` at
       tt with the patch applied).
   * - 18
     - The bias was only started by an ideal reference present before the supply.
     - risks startup in use
     - A project row with the reference from a PMOS mirror at VDD, 0.5 pF on the pin,
       arriving 1 us after the supply. With that pin capacitance the bias loop rang (39% of
       VBN overshoot at tt and 55% at ff_cold in ``bias_step``), so the block gained 0.5 pF on
       its pin and 9 kohm in series with the VBN decoupling (bias reference pin note).
     - ``startup_late`` under ``startup_late_reference``: 433 ns at tt, 745 ns worst
       (ss_cold). ``bias_step`` with 0.5 pF on the pin: 7.56% worst (ff_cold), 2.27% at tt.
       The pin sits at 0.31 to 0.66 V in operation and reaches VDD for about 40 ns after the
       reference arrives, before xsu0 lifts VBN.
   * - 19
     - No bench hopped the LO, which MB-OFDM does every 312.5 ns.
     - guards a figure that users need
     - A bench that hops the LO and the RF tone together, phase-continuously, IF 264 MHz,
       and a project row on the IF amplitude one IF period after the 9.47 ns guard interval.
       The sign-off run hops across band group 3 (6600 to 7656 MHz), and the rig also hops
       across band group 1 (4488 to 3432 MHz).
     - ``hop`` under ``hop_settling``: band group 3 reads -0.0007 dB at tt and 0.0064 dB worst
       (ss_hot_bcs), band group 1 0.0118 dB worst (ss_hot_bcs). Runs with the frequencies
       held read +0.0116 and +0.0099 dB in the same windows at ss_hot_bcs, so most of the
       figure there is the bench's own start-up, and the hop adds at most 0.0035 dB.
   * - 21
     - The headline S11 and gain rested on the joined netlist.
     - s11_stretch met on one netlist only
     - Both figures are stated wherever S11 or the worst gain is given (extraction note).
     - ``sparam`` at the five corners on Magic's finger by finger netlist: -9.67 dB worst
       (ss_cold), -9.91 dB at tt, against -10.89 dB (ff_cold) and -11.18 dB joined.
       ``conversion`` at 7656 MHz, ss_hot_bcs: 9.12 dB finger by finger, 10.03 dB joined.
       s11_stretch is met on the joined netlist only. With the quad at half current the
       figures are -9.08 and 9.19 dB finger by finger (finding 28).
   * - 22
     - The two-tone bench read drift. When the LO starts, the quad sources pull the IF
       common mode down by about 0.25 V, and the CMFB restores it with a time constant of
       11 ns at tt and 17 to 19 ns at the hot corners, so the tones change in amplitude
       inside the window and leak into the IM3 bins.
     - costs accuracy of a locked row
     - The tones run from the start, the window is the rectangular 25 ns period from 150 ns,
       and the post-processor fails unless the IM3 bins of the last two periods agree within
       5%, which leaves at most 2% of IM3 from the drift. A second level of -25 dBm from
       175 ns gives the IM3 slope.
     - ``twotone`` and the model side by side in the table below.
   * - 29
     - The datasheet allowed the 2 kohm alone, where the nic oscillates at ff_cold_wcs, LO
       running, and stated start-up for any reference.
     - misleads users
     - Smallest load 0.7 pF; startup names its reference.
     - ``kick``, LO at rest (crossings note); LO running, by hand.

======================  =============  =============  =============  =============
Corner                  Bench before   Bench now      IM3 slope      Model
======================  =============  =============  =============  =============
tt                      -1.39 dBm      +0.48 dBm      3.04           +0.46 dBm
ss_cold                 -4.47 dBm      -3.08 dBm      3.11           -3.37 dBm
ss_hot                  -4.89 dBm      -1.95 dBm      3.04           -1.81 dBm
ss_hot_bcs              -4.27 dBm      +0.58 dBm      2.99           +0.71 dBm
ff_cold                 +1.28 dBm      +1.74 dBm      3.02           +1.76 dBm
======================  =============  =============  =============  =============

"Bench before" is the bench with 30 ns of settling, run at the five corners from the previous
revision of its rig. The IM3 of the last two periods agreed within 0.15% to 1.22% at -30 dBm
and 0.36% to 1.46% at -25 dBm. The table was made before the quad was halved (noise figure
note), and findings 20, 27 and 28 follow below.

Pessimistic views and the block model
-------------------------------------

These findings were run on the drawn core with the quad at half current and the load fed at
MID (noise figure note), at the five corners. "Sign-off" is ``signoff run signoff/khamix.toml
--only =spec`` and ``signoff sim signoff/khamix.toml model`` on the design view, which is the
joined netlist with each gate behind its drawn resistance (extraction note). The views are
``make views``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 20
     - The model's eta_q and IIP3 came from whole-mixer transients, where the specification
       asks for block benches, so its 1 dB agreement tested little of the model.
     - costs the model its meaning
     - The core is cut at the shared drains. The transconductor side gives a Norton
       equivalent at X and its own two-tone into the quad's input admittance, the quad side
       gives eta_q, Z_IF, that admittance and its own two-tone, and IIP3 is the cascade of
       the two intercepts (model note). The whole mixer runs in the agreement check alone.
     - Model on the design view: the error against the whole mixer is +0.07 to +0.36 dB at
       3432, 6072 and 7656 MHz at every corner, worst +0.36 dB at 3432 MHz and ss_cold. The
       model's IIP3 is within 0.37 dB of the two-tone bench at every corner (-5.35 against
       -4.98 dBm at ss_cold, -2.04 against -2.02 dBm at tt).
   * - 27
     - An ideal current into Cc would hide the division at X.
     - biases model_agreement
     - The quad deck is driven through Cc by the transconductor's Norton current with its
       output resistance and capacitance at X, at each RF frequency. ``gm_check_db`` compares
       the running deck's Cc current with the frozen-phase prediction.
     - ``gm_check_db`` reads -0.78 to -0.94 dB over the corners: the running source nodes
       take less current than the frozen phases predict, which the running eta_q carries, so
       the product agrees within 0.36 dB (finding 20).
   * - 28
     - Every run used the kit's default MOS mode, while the kit's maintainers advise its RF
       mode for RF work. On the joined netlist the RF mode puts 42.7 ohm on a 21-finger gm
       NMOS, a fixed offset per instance that does not shrink with the fingers.
     - risks nf_dsb
     - The gate resistance is taken from the drawing (3.5 ohm on the gm NMOS, 5.2 ohm on the
       PMOS, 3.8 ohm on a switch), which the RF mode finger by finger confirms within about
       15% (5.7 and 4.3 ohm). The design stands on the design view, and the joined RF mode is
       stated beside it as the disputed case (extraction note). The quad was halved and the
       load fed at MID to buy noise margin (noise figure note).
     - ``make views`` at the five corners: the design view reads S11 of -10.24 dB, 10.08 dB of
       gain and a noise figure of 12.37 dB at worst, the joined RF mode -10.65 dB and 8.94 dB
       of gain, and Magic's fingers -9.08 dB and 9.19 dB (extraction note). The noise figure
       at ss_hot_bcs fell from 13.51 to 12.37 dB, 1.63 dB under the row, where 2 dB was
       sought (noise figure note).

Review of the power-down plan
-----------------------------

The power-down mode was reviewed before it was built, and each finding was then run on the
built mode. The figures below come from ``make pd_cases`` on the whole mixer with all three
blocks extracted (the core on its design view, the bias block and the termination on Magic's
netlists), at the five corners unless another is named, and from the ``pd`` and ``wake`` rows
of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 23
     - With the VREF divider cut at its foot alone, VREF rests at VDD in power-down and comes
       back through the divider, 1.7 to 2.6 us to 1%.
     - blocks wake
     - The divider is cut at both ends, so that its split MIM holds VREF through a short
       power-down. A long one still lets VREF go: leakage through the off switches pulls it
       to 0.99 VDD, so the divider was also made fast, rppd at 27 kohm from VREF, an 80 ns
       time constant (power-down note).
     - ``pd_droop`` from VREF at 0.72 VDD: 3.6 mV after 100 us and 35 mV after 1 ms at tt,
       6.5 mV and 63 mV at ss_hot_bcs, and 41 mV after 10 us at ff, 1.32 V, 85 C, resting at
       0.99 VDD everywhere. The ``wake`` row therefore starts from that rest, every node
       where a long power-down leaves it: 436 ns at tt and 754 ns at worst (ss_cold).
   * - 24
     - An ideal reference in a power-down bench drives its pin towards breakdown, because
       nothing on DREF conducts with VBN low, and its current from VDD fails pd_current_tt.
     - blocks pd_current_tt
     - Every power-down bench takes the reference from the PMOS mirror of the late-reference
       bench, whose input branch is counted apart from the mixer's supply. ``pd`` prints no
       figure when the pin rises more than 10 mV over VDD.
     - ``pd``: the pin sits at VDD within 0.02 mV at every corner and sinks 0.04 to 1.9 nA.
       In the cases the pin rises 3 to 7 mV over VDD for a moment when the mixer enters
       power-down, and 20 to 27 mV when the reference's own input is switched off
       (``pd_no_reference``). A stand-in whose pin is pushed to 1.5 V gives no figure
       (``tests/test_benches.py``).
   * - 25
     - The leakage budget was never run where leakage peaks, ff, 1.32 V, 85 C, which no
       locked corner reaches.
     - the 10 uA budget untested
     - A recorded run beside the row, with the LO applied as in the row.
     - ``pd`` at ff_cold with 85 C: 0.38 uA, under the 0.59 uA of ss_hot. The row reads
       the 80 ns from 20 ns after the LO starts, and most of its figure is charge that the LO
       moves into the floating nodes. A trial run of ``pd`` at ss_hot on the schematic,
       continued to 1 us (not kept), read 585 nA from 20 to 100 ns but 4.6 nA from 400 to
       500 ns and 4.5 nA from 900 to 1000 ns, and the cases without the LO hold 0.06 to
       0.15 uA. The row's figure is therefore an upper bound.
   * - 26
     - Switches driven by the pin itself release at different levels, so a slow edge, an
       open pin or PD at 1.2 V with VDD at 1.32 V leaves some switches on and others off.
     - risks pd_current and the wake
     - PD is buffered on the mixer's VDD by a Schmitt stage and an inverter, and only their
       phases PDI and PDBI drive the switches. A weak pull-down (two 0.15 by 10 um NMOS in
       series) holds an open pin low.
     - ``pd_slow``, PD edges of 2 us: the buffer turns at 0.62 to 0.73 V rising and 0.37 to
       0.48 V falling, and the mixer lands within 0.02% of its operating point. ``pd_level``
       with PD at 1.2 V and VDD at 1.32 V: 0.16 uA at tt and 0.37 uA at ff_cold. ``pd_ramp``,
       power-down held through the supply ramp: 0.07 to 0.14 uA held, and 295 to 743 ns to
       the live point after the release. ``pd_cycle``, powered down while running and woken:
       back within 0.02% of the same operating point, 288 to 735 ns. ``pd_no_reference``,
       the reference away through the power-down and back before the release: the same
       figures within 1 ns.

A planted fault leaves out the switch on the start-up follower's drain, in the schematic and
the drawing alike. In power-down the reference then lifts DREF while VBN is held low, xsu0
conducts into the VBN switch, and ``pd`` reads 113 uA at tt against the 1 uA of
pd_current_tt (the sign-off's faults check).

Headroom at ss_cold
-------------------

Operating point of the revised circuit at ss, 1.08 V, -40 C, schematic (``gm_ac``,
``if_port``, ``bias_op`` and ``benches/blocks/cmfb_loop.sp``).

==========================  =========  ================================
Node                        Level      Condition
==========================  =========  ================================
shared drain X              0.345 V    0.143 V over the NMOS Vdsat
quad source S               0.238 V    sink saturated (0.2 V floor)
IF common mode              0.777 V    load Vsd 0.303 V, Vdsat 0.145 V
ripple at twice the LO      44 mV      load Vsd 0.259 V at its lowest
nic source                  0.198 V    sink at 0.233 mA of 0.25 mA
CMFB OTA tail               0.194 V    Vdsat 0.148 V
==========================  =========  ================================

With the transconductor at 2.65 mA, X sits 0.100 V over the NMOS Vdsat at ss_cold (``gm_ac``,
drawn blocks without wire loads). The bias feed that sets the other rows was scaled with the
reference transistor, and those rows were not rerun.
