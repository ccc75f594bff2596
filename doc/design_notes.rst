Design notes
============

These notes keep each design failure met while building the first cut, with its cause and its fix.
Every figure is from a schematic simulation at tt_3v3_27 unless the note names another corner.

Simulation cost
---------------

The whole PGA at reltol = 1e-5 costs 25 to 35 s of one core for each simulated microsecond. The
gain-1 step deck (2.6 us) took 88 s and the gain-4 step deck took 64 s with ``signoff sim`` on one
ngspice thread, and the 16.4 us typ sequence took about 9.5 minutes. The power deck runs at
reltol = 1e-4, because a supply average needs no settling accuracy. A whole ``signoff run`` on
8 cores took 12 minutes of wall time and 59 core-minutes at revision 3cf36d0, most of them in the
40 gain-error samples of 2.4 us each and in the typ sequence. The whole ``.ci/run`` at revision
147a148 took about 7 minutes of wall time, 426 s of it in the spec check.

Failures and fixes
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - PMOS cascodes off, their source nodes at VDDA
     - boost_p took IN on the mirror side, so it followed its input and the cascode loop was positive.
       A cascode source follows its gate, so both boosters must invert.
     - IN moved to the output side of boost_p.
   * - VBN undriven in bias_gen
     - The NMOS reference output was a mirror drain with no diode behind it.
     - VBN now has its own diode fed from the PMOS reference.
   * - CMFB control node at 1.29 V instead of VBN
     - The sinks run at 0.6 V of VDS and the bias diode at 1.07 V, so channel-length modulation left
       the fixed sinks 17% short of their current.
     - Fixed sinks widened from 16 um to 21 um. The control node now sits within 6 mV of VBN.
   * - Booster pair overdamped and far out (damping 1.55, real part 8 times the crossover)
     - The pair's real part is half the folding-node pole, which the devices alone put near 1.1 GHz.
     - MIM placement capacitors on the folding and PMOS source nodes, and on each booster output, set
       the pair near 1.8 times the crossover with damping 0.70.
   * - Placement referred to the wrong crossover
     - The first fit took the crossover from the open-loop fixture (80 MHz). The real gain-1 loop with
       the array crossed at 44 MHz, because flip switches of 96/240 um loaded the outputs.
     - Flip switches reduced to 40/100 um and 14/34 um, which moved the crossover to 58 MHz. pole_zero
       now reads both crossovers from the measured Middlebrook loop gain of the real network.
   * - Third-order fit not trusted (residual 0.06 to 0.11)
     - Above about 500 MHz the booster internal poles and the Cgd feedforward bend the response.
     - The fit band first ended at 500 MHz. It now ends at five gain-1 crossovers (see below), where
       the residual is 0.011 (open loop) and 0.001 (impedance) at tt.
   * - Transient operating point failed with NaN on every node
     - At t = 0 every switch was open, so the top and bottom plates, the CMFB capacitors and the SAR
       capacitors had no DC path.
     - Each transient starts in PHI1 with RST_N low, and the SAR capacitors have 1 Tohm ties. The
       power-up start described below replaced this.
   * - Output settled to 1.376 V for a 1 V step
     - The step stimulus applied the whole differential step to each level, so the input was twice
       full scale and the OTA saturated.
     - Each level is now VOCM plus or minus a quarter of the step on each input.
   * - Gain 0.90 at gain 1 and 2.94 at gain 4
     - SPICE is case blind, so the logic net ``preset`` and the level-shifted ``PRESET`` were one net.
       The preset switches held the outputs at VOCM and the CMFB node at VBN.
     - The logic nets of pga.spice carry the prefix ``logic_``.
   * - Gain-4 feedback factor read as 0.71
     - Braces inside a .control block are not parameter expressions, so the gain-4 switch levels were
       never set.
     - pole_zero writes the supply value into the deck.
   * - Gain 4.16 at gain 4 in the gain-error bench
     - The bench read the SAR stand-in's held capacitors, and the stand-in's 20/40 um tgate injects
       about 40 mV into its 2 pF as it opens, in proportion to the signal.
     - Gain error and the typ sequence read the output pins 2 ns before the stand-in opens, where the
       error at tt is below 0.001%.
   * - Transient operating point failed at ff_3v6_m40, and in 35 of 40 mismatch samples
     - The whole PGA has latches, high-gain local loops and switched nodes, and ngspice's gmin and
       source stepping ended on NaN. The .ic lines on the top plates and the CMFB node also fought the
       switches that held those nodes, and a 1 Tohm shunt on every node helped one corner but not
       the samples, while in the .ac benches it halved the servo levels.
     - Every transient now starts from a 20 ns supply ramp with ``uic``, RST_N low until 350 ns and
       PHI1 high, so no operating point is solved. The biases settle within about 250 ns and the
       first sample starts at 400 ns. The .ic lines and the shunt were removed.
   * - PMOS pair fit diverged at ss_3v0_125
     - The transimpedance has a DC value near 1e9 ohm, far from the gains the fit's start grid is
       built for.
     - The response is scaled to a DC value of 1e6 before the fit, and the fit band is five gain-1
       crossovers at every corner.
   * - Output common mode 0.5 V low at ss_3v0_125, gain 4 short by 2.9%
     - The CMFB sets the output common mode to VOCM plus the offset of its control node from VBN.
       The sinks were built of 8 um fingers against a 0.8 um bias diode, and the narrow-width
       threshold shift, different at each corner, left the control node 0.33 V below VBN there. The
       NMOS cascode then lost its headroom.
     - Every current source now uses fingers as wide as its reference diode, and both reference
       diodes and the OTA tail are cascoded so they sit at the VDS of the devices they mirror to. The
       control node now stays within 30 mV of VBN at all four corners (open-loop bench with servos).
   * - First sample after power-up 16.8 mV off at gain 1
     - The SAR stand-in capacitors started at 0 V, so the first amplify phase pulled the output
       common mode down by about 1.6 V. The top plates followed below ground, and the top-plate
       switch junctions took charge from them.
     - The stand-in tracks the preset outputs during reset, so its capacitors start at VOCM. In
       operation a SAR holds a sample near VOCM, and the startup row covers the first samples after
       a real power-up.

