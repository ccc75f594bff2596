Design review
=============

The design review of the plan found ten faults before any circuit was drawn, and a second
reading of the plan added one timing case. Each finding below is in the project's own words, with the fix, the bench that covers it
and its result at tt_3v3_27 (schematic) where that bench has run. Figures come from the whole
``signoff run signoff/lipfold.toml`` that ``.ci/run`` started on a clean clone of revision 147a148.
The corner figures of that run are in the README, and whatever misses is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 14 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - R1
     - The gain-1 crossover follows cap_cmim while the booster pair was expected to follow MOS
       capacitance, so at ff_3v6_m40 the pair slides toward the crossover and the phase margin drops
       below 60 degrees.
     - serious
     - Placement target np 1.7, damping 0.70, nz 2.0 at tt. The pair's real part is now set by MIM
       placement capacitors on the folding and source nodes, and the booster bandwidth by MIM
       capacitors on the booster outputs, so pair and crossover follow the same cap corner.
     - pole_zero, loop_g1
     - NMOS pair 1.70, 0.68, 2.02 and PMOS pair 1.68, 0.70, 1.91 at tt. Phase margin 88.6 degrees
       at a 60.0 MHz crossover. At the four corners every pair stays inside its window and the
       phase margin is at least 87.1 degrees (ff_3v6_m40).
   * - R2
     - Gain-4 noise at 125 C with cap bcs reaches 0.364 mV rms with a 2.8 pF array.
     - serious
     - 0.80 pF units and sinks and sources near gm/ID 4.5 for a noise factor near 2.3.
     - model bench (noise_g4)
     - not run, the model is not built yet
   * - R3
     - With 0.70 pF units a fixed 40-sample estimate of the gain-error 3 sigma fails for about one
       seed in four.
     - serious
     - 0.80 pF units with mm_ok=1 on every unit, and A0 far above 103 dB.
     - gain_error, open_loop
     - 3 sigma band -0.077% to +0.081% over 40 samples
   * - R4
     - Set points of 0.4 V leave the sinks in triode at ss_3v0_125.
     - serious
     - Set points 0.6 V from each rail, from a triode replica at the unit density plus an rppd margin.
     - open_loop (least VDS - VDSAT, dc_gain)
     - Least VDS - VDSAT 0.244 V at tt and 0.207 V at ss_3v0_125, dc_gain 115.3 dB at tt and
       112.0 dB at ss_3v0_125
   * - R5
     - In PHI1 the outputs carry only about 0.45 pF, so the common-mode crossover rises about six times.
     - serious
     - CMFB control part of the sinks limited to 50 uA a side, 0.15 pF sense capacitors.
     - cm_loop
     - not run, the cm_loop bench comes with the corner work
   * - R6
     - Capacitor-only nodes have no DC level in .op and .ac, and transients start with no CMFB charge.
     - serious
     - 1 Tohm ties and servos below 1 Hz in every .op and .ac bench. Transients use no .ic and no
       operating point. They start from a supply ramp with RST_N low and PHI1 high, so the CMFB is
       preset and every switched node is driven before the first sample.
     - open_loop, loop_g1, pole_zero, all transients
     - every bench ran at the four corners in the whole run
   * - R7
     - About 300 us of whole-PGA transient would not fit the CI time.
     - serious
     - Cost per simulated microsecond measured first (see the design notes), short gain-error runs of
       two amplify phases.
     - CI wall time
     - about 7 minutes of wall time for the whole ``.ci/run`` on 8 cores
   * - R8
     - sg13_hv gates are rated for 3.3 V, and VDDA reaches 3.6 V. A top-plate PMOS never conducts at
       VCMI = 1.0 V.
     - serious, fixed in part
     - Top-plate switches are NMOS only. Every rail-to-rail gate is at L of at least 0.6 um (NMOS) and
       0.5 um (PMOS). The level-shifter pull-downs keep L = 0.45 um because their gates stay at VDDD,
       though their drains see VDDA. Stacked drivers remain an open improvement.
     - typ (gate_voltage_max_v), convert at every corner
     - 3.50 V on the switch lines at VDDA = 3.3 V, from driver overshoot
   * - R9
     - A folded cascode slews at half the tail current per side, and at gain 1 the rising side's NMOS
       cascode cuts off and its booster rails.
     - minor
     - settle_g1 records the booster outputs over the step.
     - settle_g1
     - 90.3 ns to 0.012%. The NMOS-cascode booster output runs from 1.75 V down to 5 mV during
       the step, so it rails as expected and recovers within the settling time.
   * - R10
     - The CMFB sense capacitors start uncharged at power-up.
     - minor
     - They are preset to VOCM - VBN while RST_N is low.
     - startup
     - not run, the startup bench comes with the corner work
   * - S1
     - The SAR opens on the same PHI2 edge as the flip switches. A SAR that opens late holds an output
       that the broken loop is already moving, at up to 4 LSB per ns.
     - serious
     - The SAR must stop tracking at least 3 ns before PHI2 falls at its pin. Every closed-loop bench
       clocks the SAR stand-in at that latest edge, and typ measures the margin to the flip switches
       as a goal of the configuration.
     - typ (sar_hold_margin_ns), every closed-loop bench
     - 4.02 ns margin
