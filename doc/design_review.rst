Design review
=============

The design review of the plan found ten faults before any circuit was drawn, and a second
reading of the plan added one timing case (S1). A reading of the documents added one load case
(S2). A second review, of the corner work, found five more (R11 to R15). Each finding below is
in the project's own words, with the fix, the bench that covers it and its result (schematic).
Unless a cell names another run, the figures come from one run of the block benches at the
configuration's four corners and the three crossings (the seven-corner command in
``doc/crossings.rst``) and from ``signoff sim signoff/lipfold.toml BENCH --corner tt_3v3_27``
for the rows held at tt only, on revision 92865c3, whose circuits are those of this revision.
Whatever misses is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 14 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - The gain-1 crossover follows cap_cmim while the booster pair was expected to follow MOS
       capacitance, so at ff_3v6_m40 the pair slides toward the crossover and the phase margin drops
       below 60 degrees.
     - serious
     - Placement target np 1.7, damping 0.70, nz 2.0 at tt. The pair's real part is now set by MIM
       placement capacitors on the folding and source nodes, and the booster bandwidth by MIM
       capacitors on the booster outputs, so pair and crossover follow the same cap corner.
     - pole_zero, loop_g1
     - NMOS pair 1.76, 0.71, 1.87 and PMOS pair 1.69, 0.69, 1.97 at tt (real part, damping, zero).
       Phase margin 89.6 degrees at a 74.9 MHz crossover. At the four corners and the three
       crossings every pair stays inside its window and the phase margin is at least 87.7 degrees
       (ff_3v6_m40).
   * - R2
     - Gain-4 noise at 125 C with cap bcs reaches 0.364 mV rms with a 2.8 pF array.
     - serious
     - 1.00 pF units, raised from the planned 0.80 pF when the first estimate came out at 0.380 mV,
       and NMOS sinks at L = 2 um for their flicker noise.
     - the model bench, row noise_g4 at 125 C at every corner
     - 0.289 to 0.316 mV rms at 125 C against 0.35 mV, worst at ff_3v6_m40 with sampled kT/C
       0.227 mV and the amplify phase 0.220 mV, of which the SAR stand-in's switch gives 0.043 mV
       (``make model``, extracted core, other blocks schematic). It is an estimate from .noise,
       because ngspice has no periodic noise analysis. The bench checks in .noise that both rppd
       resistors and every switch that conducts in each phase make thermal noise, and fails
       otherwise, and every one does at the four corners and at 125 C. The rppd body noise is 372
       to 491 uV rms at the booster set points on bias_gen alone. One device of the gain-4 short
       gives almost no noise in the held network, because that network ties neither the shorted
       bottom plates nor the top-plate common mode, so leakage sets their operating point (2.9 to
       3.5 V on the bottom plates at 125 C). That gap of the held network, which pole_zero also
       uses through the loop network, is not mended.
   * - R3
     - With 0.70 pF units a fixed 40-sample estimate of the gain-error 3 sigma fails for about one
       seed in four.
     - serious
     - Units of at least 0.80 pF (now 1.00 pF) with mm_ok=1 on every unit, and A0 far above 103 dB.
     - gain_error, open_loop
     - 3 sigma band -0.069% to +0.072% over 40 samples at tt
   * - R4
     - Set points of 0.4 V leave the sinks in triode at ss_3v0_125.
     - serious
     - Set points 0.6 V from each rail, from a triode replica at the unit density plus an rppd margin.
     - open_loop (least VDS - VDSAT, dc_gain)
     - Least VDS - VDSAT 0.160 V at tt and 0.142 V at ff_3v6_m40 (headroom), 0.138 V in the worst
       of 10 mismatch samples at tt, and 0.118 V at the crossing ss_bcs_3v0_125 after the set point
       was made to follow VDSAT. dc_gain 124.9 dB at tt and 120.3 dB at ss_3v0_125
   * - R5
     - In PHI1 the outputs carry only about 0.45 pF, so the common-mode crossover rises about six times.
     - serious
     - CMFB control part of the sinks limited to 50 uA a side, 0.15 pF sense capacitors.
     - cm_loop
     - 74.4 degrees at tt in PHI1 and 90.2 degrees in PHI2, and at least 72.6 degrees in PHI1 at
       every corner (ss_3v0_m40). PHI1 crosses at 87.6 MHz and PHI2 at 7.0 MHz at tt, so the
       rise was real, more than tenfold, and the 50 uA control part holds it. The first cut's sizes
       gave 54.4 degrees (revision fdf26d7).
   * - R6
     - Capacitor-only nodes have no DC level in .op and .ac, and transients start with no CMFB charge.
     - serious
     - 1 Tohm ties and servos below 1 Hz in every .op and .ac bench. Transients use no .ic and no
       operating point. They start from a supply ramp with RST_N low and PHI1 high, so the CMFB is
       preset and every switched node is driven before the first sample.
     - open_loop, loop_g1, pole_zero, all transients
     - every .op and .ac bench converges at the four corners, cm_loop with 1 Tohm ties to VOCM
       and a clamped servo behind a 1e12 H choke
   * - R7
     - About 300 us of whole-PGA transient would not fit the CI time.
     - serious
     - Cost per simulated microsecond measured first (see the design notes), short gain-error runs of
       two amplify phases.
     - CI wall time
     - 23 minutes of wall time for the whole ``.ci/run`` on 8 cores (revision 4a3cbaf), as the
       design notes give
   * - R8
     - sg13_hv gates are rated for 3.3 V, and VDDA reaches 3.6 V. A top-plate PMOS never conducts at
       VCMI = 1.0 V.
     - serious, fixed in part
     - Top-plate switches are NMOS only. Every rail-to-rail gate is at L of at least 0.6 um (NMOS) and
       0.5 um (PMOS). The third stage of the level shifter is slowed so no switch line steps more
       than 0.1 V past a rail. The SG13G2 Process Specification (sections 2.4 and 2.5) rates the
       thick-oxide gate at 3.3 V from gate to source, so the drivers and level-shifter stages that
       swing rail to rail see up to 3.69 V at VDDA = 3.6 V. Stacked drivers are not built.
     - convert at every corner (switch_excursion), typ
     - Largest excursion past a rail 0.055 V at ff_3v6_m40, highest switch line 3.69 V at
       VDDA = 3.6 V. The gate rating stays a known exception in the pending list.
   * - R9
     - A folded cascode slews at half the tail current per side, and at gain 1 the rising side's NMOS
       cascode cuts off and its booster rails.
     - minor
     - settle_g1 records the booster outputs over the step.
     - settle_g1
     - 90.0 ns to 0.012% at tt and 94.8 ns at ss_3v0_125. The NMOS-cascode booster output runs
       from 1.61 V down to 0 V during the step at tt, so it rails as expected and recovers within
       the settling time.
   * - R10
     - The CMFB sense capacitors start uncharged at power-up.
     - minor
     - They are preset to VOCM - VBN while RST_N is low.
     - startup, startup_tied
     - 1.49 us from VDDA at 90% at all four corners, with RST_N released and with RST_N tied high,
       in the ``.ci/run`` of revision 4a3cbaf. This is the bench's first sample, already within
       0.002 LSB (revision fdf26d7).
   * - S1
     - The SAR opens on the same PHI2 edge as the flip switches. A SAR that opens late holds an output
       that the broken loop is already moving, at up to 4 LSB per ns.
     - serious
     - The SAR must stop tracking at least 3 ns before PHI2 falls at its pin. Every closed-loop bench
       clocks the SAR stand-in at that latest edge, and typ measures the margin to the flip switches
       as the configuration's row sar_hold_margin.
     - typ (sar_hold_margin_ns), every closed-loop bench
     - 4.23 ns margin at tt, and at least 3.84 ns in the convert bench at every corner (ff_3v6_m40)
   * - S2
     - Without a SAR load on the outputs in PHI2 the gain-1 phase margin falls below 60 degrees,
       and no document named it.
     - minor
     - The port and timing tables name 2 pF a side tracking in PHI2.
     - loop_g1
     - documents only

Second review
-------------

The second review read the corner work and the plan for drawing the core. Its findings stand in
the table below. R12 to R14 were done before the core was drawn, and R11 and R15 with the
planted faults and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 14 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R11
     - A fault planted in the schematic of a drawn cell changes nothing the benches simulate, and
       the model's agreement row follows any fault because it compares the model with the same
       transistors.
     - serious
     - The fault that must move the model goes into a block that stays schematic, or into the
       layout script and the schematic together with a redraw, and aims at a short row. The
       model's fitted parameters are printed as figures.
     - the circuit faults
     - both circuit faults sit in blocks that stay schematic. The NMOS set-point resistor of
       bias_gen at a quarter of its length fails headroom at every corner (-0.10 to -0.06 V, from
       ``signoff run signoff/lipfold.toml --only faults``) and lowers the open-loop gain that the
       model fits from 122 to 108 dB at tt_3v3_27 (open_loop with the patch). The CMFB sense
       capacitors ten times too wide fail pz_n_real_g1 (2.70 at tt_3v3_27). The whole run's faults
       check passed, 3 of 3, on revision 599ffe2.
   * - R12
     - Device probes such as ``@n.x...[vds]`` fail on an extracted core, whose devices are renumbered,
       and would void the open_loop run.
     - serious
     - open_loop reads dc_gain from node voltages only. The headroom bench instances ota_main,
       boost_n and boost_p directly, lists no layout key and says that it is schematic.
     - open_loop, headroom
     - both run at the four corners, headroom also with 10 mismatch samples at tt. Since the core
       was drawn, open_loop runs on its extraction, and headroom takes a fixture of its own,
       benches/include/schematic_core_fixture.spice, which instances the three schematic cells.
   * - R13
     - A core drawn before the corner work would be drawn twice, because any change of the input
       pair moves the crossover and every placement capacitor.
     - serious
     - Sizes and the ports of ota_core are frozen after the corner work, and only then is the core
       drawn. The own-rule script needs only test shapes and was written first.
     - order of the work
     - the corner work landed before any drawing, with the 1.00 pF array, the L = 2 um sinks, the
       400 uA tail with a third more input-pair gm, the re-placed boosters and the mended NMOS set
       point. The ports were frozen next, then the core was drawn. The drawn wiring then moved the
       placement capacitors and the NMOS booster's branch current, which the design notes give.
   * - R14
     - Middlebrook injection needs a break between a booster output and its cascode gate, and the
       impedance fit drives the PMOS cascode sources. In one flat extracted cell those are single
       nets.
     - serious
     - Those nodes become pins of ota_core, with each booster output and its cascode gate as
       separate pins joined in pga.spice, or the two benches stay on the schematic and say why.
     - boost_loops, pole_zero
     - ota_core has each booster output (DRIVE_GNP and its kin) apart from the cascode gate it
       drives (GNP and its kin), and the cascode source nodes SNP, SNN, SPP and SPN as pins.
       pga.spice joins each pair with an estimated 5 fF for the wire between the two pins.
       boost_loops breaks each DRIVE pin from its gate pin and pole_zero drives SPP and SPN, both
       on the extracted core at the four corners. Before the drawing, every figure of open_loop,
       headroom, boost_loops, cm_loop, settle_g4 and pole_zero at tt was unchanged by the new cell.
   * - R15
     - The model bench has no mismatch, so it sees only the systematic offset, while the kit's
       mismatch gives millivolts. Signoff's own table calls a bench with any undrawn block
       schematic, even with an extracted core.
     - minor
     - The untrimmed offset comes from the seeded gain_error run. The datasheet takes its label
       from the configuration.
     - gain_error, datasheet
     - gain_error prints the output offset of each of its 40 samples, from -26.9 to +21.3 mV with
       a sigma of 10.3 mV at the gain-4 output at tt on the schematic, and from -11.6 to +14.1 mV
       with a sigma of 5.5 mV on the extracted core, recorded by the row offset_g4, which binds
       nothing. ``make datasheet`` labels each row from the configuration, so a bench that holds
       the drawn core reads "extracted core, other blocks schematic".

Repairs of the first cut
------------------------

The review of the first cut also asked for four repairs. Each stands below with its fix and
result, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Finding
     - Fix
     - Result
   * - Switch lines stepped past VDDA, 3.50 V at VDDA = 3.3 V in typ
     - The third stage of the level shifter is slower, so the output device still on absorbs the
       charge that the switching stage couples into the line. The flip switches were not the cause.
       The convert bench measures the largest excursion beyond either rail at every corner as the
       row switch_excursion.
     - 0.055 V at ff_3v6_m40, at most 0.1 V at every corner and crossing. The gate rating stays
       under R8.
   * - The output swung the wrong way at the start of PHI2, to -2.0 V at gain 4 (ff_3v6_m40)
     - The bottom-plate switches inject charge as PHI1 falls, and the output reset opened with PHI1,
       so the OTA ran open loop in the 5 ns gap. The reset is now driven by the inverse of PHI2.
       The design notes keep the waveform.
     - The output holds within 0.02 V through the gap. What remains at the start of PHI2 is the
       SAR stand-in reconnecting its held sample, which a real SAR also presents.
   * - Settle windows typed into the decks and the configuration repeated the generator's timing
     - scripts/sequence_stimulus.py writes every time the decks read as .param lines in the
       stimulus it writes, and the posts read the same file.
     - settle_g1, settle_g4, gain_error, power, convert, typ and both startup benches take their
       windows from their stimulus, and ``make check-generated`` holds the stimuli to the generator.
   * - benches/pole_zero.py searched for an error after a replace that did nothing
     - It checks ngspice's exit status and matches its real error lines in the output.
     - A failing deck now stops pole_zero with the first error line, which its tests cover.

Review of the drawn core and the model
--------------------------------------

A review of the drawn core and the model, before the release, read the whole run of revision
2ac959a and its records. It found the five cases below. Each stands with its fix, the run that
covers it and the result, on the extracted core with the other blocks schematic unless a cell
names another netlist. The release run is the whole ``.ci/run`` on a clean clone of revision
25f1813.

.. list-table::
   :header-rows: 1
   :widths: 24 28 18 30

   * - Finding
     - Fix
     - Covered by
     - Result
   * - The model's gain-4 step left its slew from about 8% of the step, while the transistors'
       output passed its final value and resumed from about 2%. The small-signal fit was right and
       the miss lay in the handover from slew to linear settling, which the model met with fitted
       run-on parameters.
     - A large-signal half circuit replaces the fitted parameters. Its states are the output, the
       folding nodes and the NMOS booster outputs, clamped at the levels a .dc sweep finds, and
       every parameter comes from the model bench's own .op, .ac and .dc. Five variants were
       recorded.
     - model_settle_agreement in the model bench, and the model page
     - Still missed: 17.8% (tt_3v3_27), 5.3% (ss_3v0_125), 33.6% (ss_3v0_m40) and 29.5%
       (ff_3v6_m40) in the release run, against 16.0, 4.5, 26.7 and 27.0% for the fitted
       run-on of revision 43ad239. The half circuit lets the folding node fall below the level
       where the sinks leave saturation. The row stays on the pending list.
   * - ``make boost-sweep`` refused the NMOS booster, whose five sink fingers against four tail
       fingers give no whole counts at most scales, and its schematic core lacked the drawn wiring
       that the placement capacitors absorb.
     - The sweep patches the extracted core and scales the width of every finger of the swept
       booster, with the wiring kept, after checking that the fingers add up to the schematic's
       width.
     - ``make boost-sweep`` at ss_3v0_125 and ff_3v6_m40
     - Both corners ran in a clean clone of revision 73761e0 with an empty HOME, in 12 minutes 47
       seconds. The nominal point equals the pole_zero bench's rows to their four printed decimals
       at both corners. A corner that the configuration lacks stops the target with signoff's
       message naming the four it holds.
   * - The extracted core coupled OUTP to INN with 0.376 fF and OUTP to INP with 0.023 fF. It set a
       systematic gain error at gain 4, and a 100 mV VDDA step during PHI2 moved the held sample by
       0.10 LSB.
     - The input routes were mirrored, with the outputs' trunks kept away from the inputs'. The
       core_coupling bench reads the extraction and the row core_coupling_mismatch holds the worst
       mirrored pair. The supply_step bench and row hold the supply step.
     - core_coupling_mismatch, supply_step at every corner, gain_error at tt_3v3_27
     - core_coupling_mismatch 0.4595 fF on revision 2ac959a and 0.0078 fF in the release run.
       supply_step 0.102 LSB at tt_3v3_27 on revision 2ac959a (``signoff sim`` with the new
       deck) and 0.0018 to 0.0041 LSB at the four corners in the release run. The mean gain error
       of the 40 gain-error samples went from -0.0161% (revision 2ac959a) to +0.0016% (release
       run), with its sigma unchanged at 0.0235%.
   * - The held network of pole_zero, boost_loops, cm_loop, loop_g1 and the model's .noise left
       the gain-4 shorted bottom plates and the top-plate common mode to leakage. At ss_3v0_125
       the plates sat at 2.90 V and 0.846 V, and the NMOS of the gain-4 short was off.
     - sc_array brings out BP1 and BN1, and the network drives the ties of both pairs of nodes
       from sub-hertz servos, so the top plates sit at VCMI and the shorted plates at VOCM, as the
       plan's Simulation section asks.
     - pole_zero and noise_g4 at every corner
     - At ss_3v0_125 the plates now sit at 1.0000 V and 1.5009 V. pole_zero moved by at most
       0.3% there (gain-1 crossover 61.44 to 61.57 MHz, pz_n_zero_g1 1.597 to 1.594). noise_g4 is
       0.301, 0.289, 0.289 and 0.316 mV rms in the release run, the same to the printed digits as
       on revision 43ad239, because the short carries common mode only.
   * - The untrimmed offset sigma fell from 10.3 mV on the schematic to 5.5 mV on the extracted
       core, which the kit's area-scaled threshold and mobility spread does not explain.
     - ``make offset`` runs the same 40 seeds on the core alone, on both netlists, with the kit's
       whole mismatch model and with its width and length terms at zero.
     - ``make offset`` on revision 6537094
     - Input offset sigma 1.94 mV on the schematic and 1.31 mV extracted, and 1.25 and 1.10 mV
       without the width and length terms. The kit spreads width and length by 3 nm an instance,
       which the extraction draws once a finger. The datasheet quotes the extracted core's
       offset, 5.3 mV sigma at the output in the release run.

Review of the gain-16 plan
--------------------------

A review of the plan's last section, the gain-16 range with the offset sample, found the seven
cases below before any of it was built. Each stands with its fix, the run that covers it and the
result, on the extracted core with the other blocks schematic unless a cell names another
netlist. The whole run is ``.ci/run`` on a clean clone of revision 7441236.

.. list-table::
   :header-rows: 1
   :widths: 24 28 18 30

   * - Finding
     - Fix
     - Covered by
     - Result
   * - R16. The plan drove the gain-1 and gain-4 output reset from PHI1, while the first release
       holds it from the fall of PHI2 to the rise of the next PHI2.
     - With RANGE16 low every line moves as in the first release. The reset line is not PHI2 and
       not (RANGE16 and PHI1), and sample_early is PHI1E while RANGE16 is low.
     - logic_bench with its check against the first release's lines, and settle_g1, settle_g4,
       typ and convert at every corner
     - logic_bench 0 failures, with its checks against the first release's lines. settle_g1 94.0 ns (tt_3v3_27), 94.9 ns (ss_3v0_125), 82.2 ns (ss_3v0_m40), 73.9 ns (ff_3v6_m40), settle_g4 75.7 ns (tt_3v3_27), 111.8 ns (ss_3v0_125), 69.4 ns (ss_3v0_m40), 54.6 ns (ff_3v6_m40). typ residual 0.0036 LSB with gains 1.00000 and 3.99998. convert_residual 0.0025 LSB (tt_3v3_27), 0.0041 LSB (ss_3v0_125), 0.0067 LSB (ss_3v0_m40), 0.0102 LSB (ff_3v6_m40).
   * - R17. At gain 16 no loop would be closed for 8 to 9.5 ns between the autozero switches
       opening and the flip closing, and a 20 mV kick would rail the outputs.
     - The output reset closes on the fall of PHI1 and holds until PHI2 rises, 3 ns after the
       autozero switches open on PHI1E.
     - gap_excursion_g16 and settle_g16 at every corner, with the outputs, booster outputs and
       top plates saved
     - gap_excursion_g16 0.0093 V (tt_3v3_27), 0.0118 V (ss_3v0_125), 0.0143 V (ss_3v0_m40), 0.0065 V (ff_3v6_m40), and settle_g16 287.7 ns (tt_3v3_27), 382.4 ns (ss_3v0_125), 288.1 ns (ss_3v0_m40), 228.5 ns (ff_3v6_m40), against at most 0.1 V and 480 ns.
   * - R18. A CMFB sense pair taken off the outputs keeps its charge with nothing to refresh it,
       and the second pair has no charge at the first gain-16 sample.
     - Each pair has switches at both plates and its own refresh pair, charged in the phase it is
       on duty and shared while it is off. RST_N presets both pairs.
     - cm_drift_g16 at ss_3v0_125 and ff_3v6_m40, and convert_gain_g16, whose first gain-16 sample
       follows one gain-4 sample after reset
     - convert_gain_g16 15.9996 (tt_3v3_27), 16.0001 (ss_3v0_125), 15.9992 (ss_3v0_m40), 15.9985 (ff_3v6_m40). cm_drift_g16 49.9 mV (ss_3v0_125), 149.4 mV (ff_3v6_m40), missed: the common mode settles from the preset to a steady offset over about 12 cycles, and the row is on the pending list.
   * - R19. The offset sample holds the unity-gain buffer's wideband noise, which puts the gain-16
       noise over 1.5 mV.
     - A cap_cmim of 3.5 pF across the outputs through two NMOS switches in the gain-16 PHI1.
     - noise_g16 in the model bench, with the offset-sample term from a .noise of the gain-16
       PHI1 state, at 125 C on every corner
     - noise_g16 1.554 mV (tt_3v3_27 at 125 C), 1.536 mV (ss_3v0_125 at 125 C), 1.536 mV (ss_3v0_m40 at 125 C), 1.593 mV (ff_3v6_m40 at 125 C), missed at every corner. The buffer's plate noise is mostly the input pair's gate noise, which the capacitor barely limits, and the row is on the pending list.
   * - R20. What the gain-16 range adds loads the top plates and outputs at every gain, and at
       0.45 pF the gain-1 crossover would fall 7.8%, out of the pz_n_real_g1 window.
     - A budget of 70 fF a top plate and 40 fF an output for the new parts.
     - pole_zero and loop_g1 at the four corners and the three crossings, before and after the
       array
     - The new parts load a top plate with about 29 fF and an output with about 35 fF before the switches were made smaller. pz_n_real_g1 1.921 (tt_3v3_27), 1.851 (ss_3v0_125), 1.930 (ss_3v0_m40), 1.907 (ff_3v6_m40), pz_p_zero_g1 2.058 (tt_3v3_27), 1.622 (ss_3v0_125), 2.213 (ss_3v0_m40), 2.488 (ff_3v6_m40).
   * - R21. "The output of the opposite polarity" read against the array's nets is a positive loop.
     - The autozero switches join TOPP to VOUTP and TOPN to VOUTN.
     - az_phase_margin at every corner, and the planted fault with the switches crossed
     - az_phase_margin 92.1 deg (tt_3v3_27), 93.7 deg (ss_3v0_125), 93.0 deg (ss_3v0_m40), 91.0 deg (ff_3v6_m40). With the switches crossed the outputs latch and az_loop stops, which signoff does not count as a caught fault, so that case is a listed miss on the pending list.
   * - R22. The new lines gated by PHI1 or PHI1E rise on the edge that loads the range register,
       so the old range could pulse a line for the flop's clock-to-output delay.
     - Those lines are gated by copies of PHI1 and PHI1E delayed by three kit delay gates.
     - range_glitches on the transistor-level logic netlist with its level shifters, at every
       corner, and the flow's check of each copy against each register output
     - range_glitches 0 (tt_3v3_27), 0 (ss_3v0_125), 0 (ss_3v0_m40), 0 (ff_3v6_m40) pulses. With plain phase copies five lines pulse for about 0.2 ns at each change into or out of gain 16 on the logic outputs. The flow's setup slack, which holds each copy's check, is 0.247 ns.
