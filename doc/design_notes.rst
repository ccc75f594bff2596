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
147a148 took about 7 minutes of wall time, 426 s of it in the spec check. Each startup case
(25.4 us, 24 cycles) took 8.6 to 10.6 minutes of one core on the schematic, so the released and the
tied case are two benches that run side by side. The extracted core, with a device for every
finger, makes each simulation of the whole PGA about 1.7 times slower, and the startup records
now have eight cycles. The long transients run on KLU with a 2 ns step ceiling, which takes about
a third less time than Sparse with 0.5 ns. The CI time is in the section on CI time at the end of
these notes.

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

   * - Output swung the wrong way at the start of PHI2, to -2.0 V at gain 4 (ff_3v6_m40)
     - When PHI1 falls, the bottom-plate switches inject charge into the floating array (BP0 rose
       0.23 V and BN0 0.10 V), which leaves 0.12 V across the OTA inputs. The output reset opened
       with PHI1, so the OTA ran open loop through the 5 ns before PHI2 and drove the outputs toward
       the rails. The table below shows it.
     - The output reset is driven by the inverse of PHI2, so the outputs stay shorted until the
       flip switches close. The output now holds at -0.02 V through the gap. What remains at the
       start of PHI2 is the SAR stand-in reconnecting its held sample of the last cycle, which the
       PGA must present to a real SAR too. settle_g1 at ss_3v0_125 went from 104.3 ns to 92.2 ns.
       settle_g4 there stayed at 147 ns, because gain 4 at ss is limited by linear settling
       (the error halves about every 10.5 ns once the slew ends).
   * - Convert bench read s1b 0.80 V above VDDA at ff_3v6_m40
     - The reading began at t = 0. On the 20 ns supply ramp a line driven high leads a VDDA that is
       still near zero, which no switch sees in operation.
     - The excursions are read from the first cycle on. The real overshoot then showed, in the
       next entry.
   * - Switch lines stepped up to 0.115 V past VDDA at ff_3v6_m40 (convert bench)
     - Every line overshot at its falling edge, worst on s1e and on s2g4 and s2g4b. The third stage
       of the level shifter (4/10 um) switched the 10/25 um output stage so fast that the charge its
       gate-to-drain capacitance coupled into the line arrived before the device turning on could
       take it. The flip switches were not the cause, as their lines stepped no more than the others.
     - The third stage is now 1/2.5 um. Its slower edge lets the output device still on absorb the
       coupled charge. The largest excursion fell to 0.055 V at ff_3v6_m40 and 0.046 V at ss_3v0_125,
       for 0.13 ns more delay at ff and 0.26 ns at ss. settle_g4 at ss_3v0_125 moved from 147.15 ns
       to 147.46 ns.
   * - Gain-4 noise estimate 0.380 mV rms at ff_3v6_m40 with 125 C, over the 0.35 mV limit
     - With 0.80 pF units the plates held 3.05 pF against 0.72 pF of gain-4 feedback, for 0.254 mV of
       sampled kT/C. The amplify phase added 0.282 mV at the SAR capacitors, of which 0.146 mV was
       flicker noise of the NMOS sinks below 1 MHz.
     - Units of 1.00 pF, with every switch scaled to keep its time constant, and the OTA sinks at
       L = 2 um for four times the gate area. The estimate fell to 0.334 mV (kT/C 0.226 mV, amplify
       0.246 mV). Twice the area on the PMOS sources or the CMFB sinks gained under 0.01 mV, and four
       times the input-pair area made it worse through the added gate capacitance.
   * - Sink current 15% off between corners after the sinks went to L = 2 um
     - The sinks mirrored a reference diode of L = 1 um, and the threshold and output conductance of
       the two lengths differ by corner. The CMFB sinks ran from 23 to 99 uA against 50 uA.
     - Every device on VBN, the reference diode, the set-point replicas and the booster sinks and
       tails, now uses the same 1.6 by 2 um finger. The CMFB sinks carry 50.5 to 51 uA at all four
       corners, and the least VDS - VDSAT of the sinks is 0.185 to 0.195 V.
   * - Gain-4 settling slowed from 87.9 to 97.6 ns at ff_3v6_m40, with a 14 ns tail
     - The four times larger sink gates coupled the output step into VBN, and the single-finger
       reference diode took about 14 ns to pull it back.
     - The NMOS reference now runs 40 uA in four fingers, a quarter of the source resistance.
       settle_g4 came back to 88.0 ns at ff_3v6_m40. A 2 pF decoupling capacitor on VBN was tried
       first and broke the ss corners (299 and 618 ns), because the bias then settled too slowly
       for the 400 ns preamble.
   * - cm_loop operating point failed at -40 C in PHI1 and at gain 4
     - With the SAR switch open the outputs had no DC path, the shorted bottom plates floated, and
       the SAR capacitors sat behind an open switch. A 1 Tohm shunt from every node was tried and
       converged at some corners but not others.
     - Outputs and shorted bottom plates are tied to VOCM through 1 Tohm, and the SAR capacitors
       through 1 Gohm only while their switch is open, which loads nothing the loop sees. The
       common-mode servo drives the control node through a 1e12 H choke and is clamped between
       0.4 and 1.7 V, so stepping cannot throw the sinks off. All four corners now converge.
       A nodeset at VOCM on the SAR capacitors and outputs in place of the 1 Gohm tie was tried
       on revision d0ff091 and found a false operating point at ff_3v6_m40, 1.5 V below VOCM, so
       the tie stays.
   * - Gain-4 settling 153.8 ns at ss_3v0_125 against the 125 ns stretch row
     - With a 300 uA tail the gain-4 loop crossed at 9.85 MHz there, and after the slew the error
       halved only every 10.5 ns. Half to twice the booster bias moved the settling by under 1 ns.
     - The tail went to 400 uA and the input pair to 106.4 um, so the pair runs 200 uA a side at
       1.55 mS at tt instead of 1.17 mS. The fixed sinks went to 25 unit fingers. The section on
       gain-4 settling below gives the figures.
   * - Booster pairs at 1.13 times the gain-1 crossover, zeros at 1.13 to 1.25 (ss_3v0_125, larger
       pair, old placement)
     - The larger pair moved the gain-1 crossover at tt from 57.6 to 81 MHz while the pairs stayed
       where they were. A first step with 440 uA of tail also left a slow doublet tail near the
       0.012% band.
     - All four placement capacitors were scaled down with pole_zero. The crossover fell to
       74.9 MHz once the pairs moved out, because a close pair raises the loop gain near the
       crossover, so each step was read again at the new crossover.
   * - NMOS booster loop at 44.98 degrees of margin at ff_3v6_m40
     - With its output capacitor at 0.135 pF the booster loop crossed at 112 MHz.
     - The boost_n capacitor is 0.15 pF (10 um square). The margin is 46.3 degrees at ff_3v6_m40,
       and n_zero_g1 stays between 1.72 and 2.15 over the corners.
   * - Sink headroom 0.082 V with ss transistors and bcs resistors at 3.0 V and 125 C (crossing
       corner ss_bcs_3v0_125, headroom bench)
     - The NMOS set point was the drain of a replica of twice the unit width, about 0.14 V, plus the
       drop of 10 uA across 87 um of rppd. The resistor carried four fifths of the set point, so the
       resistor corner moved it by 0.094 V (0.569 V with bcs against 0.663 V with wcs) while the
       sink VDSAT stayed at 0.48 V. A longer resistor raised the headroom there but left the NMOS
       cascode at ss_3v0_125 0.017 V above its VDSAT and slowed settle_g4 at every corner.
     - The replica is now 9 unit fingers at 8 unit currents, so its drain sits near three quarters
       of the sink VDSAT and follows the transistors, and a 23.5 um rppd adds the rest. The resistor
       corner now moves the set point by 0.052 V. The sinks keep 0.118 V at ss_bcs_3v0_125 and the
       cascode 0.060 V at ss_3v0_125. The change cost the NMOS booster 1.7 degrees at ff_3v6_m40,
       so its capacitor went from 0.15 to 0.16 pF (46.1 degrees). settle_g4 at ss_3v0_125 moved
       from 106.7 to 108.6 ns.
   * - Startup reader could pass a record that ends before the output settles
     - Each sample was judged only against the last reading of its input, which may itself still
       be moving.
     - The reader also fails when a sample leaves the band after the settled run, when the last two
       readings of an input differ by more than 0.1 LSB, or when an input has only one reading.
   * - The whole run failed its goals check, with startup_tied never run
     - A [[goal]] bounds only the figures of the run, which are the figures of its rows, so the
       goals on gain_error.offset_mv and startup_tied.settle_tied_us found no figure, and no row
       asked for the startup_tied bench. This was the ``.ci/run`` of revision 91233cd, the first
       whole run with the goals.
     - The offset is the row offset_g4, a stretch row with no bound, which records it and binds
       nothing. startup_tied is a project row of its own with the startup row's 20 us.
   * - Wiring order changed the raw loop gain by 8.3e-6 relative when the core became one cell
     - Moving one wire-load line in held_network changed ngspice's rounding, although every printed
       figure matched.
     - Every wire-load line stays in its old order. With that, each output file of open_loop,
       headroom, boost_loops, cm_loop, settle_g4 and pole_zero at tt_3v3_27 matched the earlier
       revision byte for byte, so the extra level of hierarchy changes nothing.
   * - The booster sweep failed 12 of its 13 points once ota_core was listed
     - signoff writes a copy of ota_main, boost_n and boost_p into ota_core's netlist as well as each
       cell's own, so the sweep found two definitions of each booster.
     - The sweep scales every copy and refuses copies that differ, or a core that does not instance
       both boosters as an extracted one would not. ``make boost-sweep`` runs it with ``--schematic``.
   * - Dummy fingers of the input pair failed LVS
     - Each row of the quad ends in a dummy finger. With its gate on VDDA and both sides on the
       tail it is a real device that the schematic lacks.
     - The dummy's gate is on the tail too, so it is off and shorted, and LVS drops it.
   * - Gate contacts at the top only failed pSD.j, and at both ends failed M2.d and M1.e
     - Without the lower contacts the generator draws the guard ring too near the gate ends. With
       them, the lower contacts join nothing and have too little Metal2, and a Metal1 tab along the
       whole guard ring made it a wide line beside 2 um gate contacts.
     - Contacts at both ends, 0.6 um more Metal2 on each lower one, and the ring tied to its rail
       by two short tabs at its corners.
   * - A second layout run drew over the first
     - Magic's load reads a cell saved by an earlier run, so each block was drawn over its old
       self and the core held each booster twice.
     - The layout script deletes the saved cells before it draws, and ``make layout`` removes the
       GDS first and fails when the script leaves none.
   * - Drawn wiring took the pair placement off its targets (pz_n_zero_g1 1.11, NMOS booster
       margin 41.8 degrees at ff_3v6_m40)
     - The first drawing put 158 fF of wiring on each folding node, 130 fF on each PMOS source
       node and about 95 fF on each booster output and cascode gate, against the 8 to 10 fF
       estimated, and 30 to 40 fF on the booster inner nodes, where the schematic had none. Long
       trunks to a joining band above the blocks and wide rails side by side made most of it.
     - The boosters now stand in a column beside the main OTA's trunks, rows are ordered so that
       each inner node spans few rows, rails are 0.4 um at most with the shared source between two
       drains, and each rail starts at its net's first column. That left 122 fF on a folding node,
       56 fF on a PMOS source node, 29 to 35 fF on a booster output with its gate and 12 to 19 fF on a
       booster inner node. The placement capacitors then took the rest back, the folding ones
       from 0.37 to 0.26 pF, the source ones from 0.38 to 0.32 pF and the booster ones from 0.16
       and 0.15 pF to 0.135 and 0.13 pF.
   * - NMOS booster margin 44.1 degrees at ff_3v6_m40 with pz_n_zero_g1 1.50 at ss_3v0_125 on the
       extracted core
     - The inner nodes' wiring lowered the booster's second poles. A larger booster capacitor gave
       back margin only by moving the zero below 1.5 crossovers at ss_3v0_125, and a smaller
       folding capacitor gave back 0.2 degrees.
     - The NMOS booster's sinks went from 40 to 50 uA, so its cascode branch carries 30 uA in the
       same cascode and mirror devices. That moved their poles out, to 46.9 degrees at ff_3v6_m40
       with the zero at 1.60 crossovers at ss_3v0_125, for 40 uA more supply current.
   * - CI took 46 minutes on the drawn core, against its 30
     - The extracted core made every simulation of the whole PGA slower, and the two startup benches
       of 24 cycles took 17 to 20 minutes a run under the whole run's load, half of its 16,700
       core-seconds. The spec check alone took 2654 s. This was the ``.ci/run`` of revision bd2ecdf,
       whose verdict was SIGNOFF OPEN with every failing item on the pending list. Neither a
       maximum step of 2 ns nor reltol = 1e-4 in the startup decks made a run much shorter.
     - The startup records keep eight cycles, which judge a start up to about 5.5 us. A later
       start now fails the bench, so the bench is stricter than the row's 20 us. The PGA starts at
       the first sample, 1.49 us, at every corner.
   * - The core-alone gain bench found saturated operating points
     - Its ideal bias fixture let Newton settle, from some starts, on a solution with the inputs
       hundreds of volts apart and both outputs at the rails, which the servo's unlimited drive
       allows.
     - The bench's servo drive is limited to 50 mV by a tanh. Every output point then converges
       at every corner.
   * - The whole run had no room for the model, logic and flow benches within CI's 30 minutes
     - Every long transient ran on ngspice's Sparse solver with a 0.5 ns step ceiling. One
       gain-error sample at tt_3v3_27 (2.4 us) took 113 s for 9820 time points, about half of them
       forced by the ceiling.
     - The long transients run on KLU with a 2 ns ceiling. The same sample took 76 s for 6740 time
       points with the same gain to six digits, and a startup run at tt_3v3_27 went from 424 to
       261 s. At tt_3v3_27 and ff_3v6_m40 the settling times moved by at most 0.13 ns and the
       sequence residuals by at most 0.0002 LSB, while sar_hold_margin, switch_excursion and the
       largest gate voltage kept their figures. A 5 ns ceiling was no faster and stopped a startup
       run with "timestep too small".
   * - ``make typ`` failed in a fresh clone
     - Every bench that instances ota_core needs the drawn core's GDS, and a fresh clone has none.
     - typ, sim and crossings draw the core first.
   * - Icarus stopped on the kit's standard-cell models with "sorry: ifnone with an edge-sensitive
       path is not supported"
     - Several cells of the kit's Verilog library have ifnone edge paths in their specify blocks,
       which Icarus 13 cannot compile, so the whole file fails.
     - The logic bench copies, at run time, the unchanged models of only the cells that the netlist
       uses into its work folder.
   * - The netlist run of the logic bench counted 4 failures where the RTL counted none, with RST_N
       released in the same time step as the PHI1 rise
     - In the zero-delay netlist the reset reaches the flip-flop through one more gate than the
       clock, so the edge still sees the reset. A release on the clock edge breaks the recovery time,
       and silicon can give either outcome too.
     - The bench keeps RST_N changes at least 5 ns from the PHI1 rise, and the flow holds the case
       with the recovery and removal checks of rst_n.
   * - The flow's floorplan stopped with PDN-0185, insufficient width for the TopMetal1 straps
     - The platform's power grid needs a core about 54 um wide, and the first core was 50 um.
     - The core of pga_ctrl is 70 by 70 um in a die of 110 by 110 um.
   * - A CMFB sense capacitor on the other output escaped every short row
     - With both sense capacitors on OUTP the common-mode loop keeps its gain in .ac, so cm_loop
       gave 77.2 degrees, and the differential signal on the control node only slowed the gain-4
       step to 124.7 ns at tt_3v3_27, inside 250 ns.
     - That slip was not planted. Nor was the next, both sense capacitors returned to VBN, because
       it leaves the amplify phase with no common-mode loop at all, so cm_loop stops with an error
       and gives no figure rather than a missed row. The planted CMFB fault draws both sense capacitors
       ten times too wide. The gain-1 crossover falls from 75.4 to 51.3 MHz at tt_3v3_27 and
       pz_n_real_g1 reads 2.70 against its 2.0 (``signoff sim`` of pole_zero with the patch).
   * - The set-point resistor at a quarter of its length kept dc_gain above its limit
     - VREFN falls by about 0.2 V, the sinks leave saturation and the open-loop gain falls from 122
       to 108 dB at tt_3v3_27 and to 106 dB at ss_3v0_125, still above 84 dB.
     - The fault is aimed at the headroom row, which it fails at every corner it was run at
       (-0.077 V at tt_3v3_27, -0.102 V at ss_3v0_125).
   * - ``make model`` stopped with "build/model holds files that signoff did not write"
     - The target wrote the revision file into the output folder before signoff sim made it, and
       signoff wants a folder of its own.
     - The revision is taken before the run and written into the folder after it.
   * - The datasheet named its whole run by a revision on a merged branch, and its test failed
     - The search for the revisions whose files match the run walked the whole history, where a
       merged branch holds older files between the merge and the revisions that made the run.
     - It walks the first-parent line only.
   * - The model bench's delay deck found no operating point, with NaN on the logic nodes
     - The level-shifter latches and the range register have no unique operating point.
     - The deck ramps the supplies from zero with uic, as the transients of the whole PGA do.
   * - The delay deck stopped with "timestep too small" at 125 C on a CMFB refresh node
     - The refresh capacitors float while their switches are off.
     - The CMFB switch gates are left off the switch lines of that deck. They are under 2% of the
       lines' load.
   * - The model bench's device-noise .noise stopped with "ac input not found"
     - A .noise input source needs an AC value.
     - VOCM carries ``ac 0`` in that deck.
   * - ngspice's per-device noise total for the kit's OSDI devices was wrong
     - It gave 0.80 mV for one rppd against a circuit total of 0.064 mV, and some devices print two
       parts under one name.
     - The bench writes every part with ``print all`` and sums the parts of each device in power.
   * - The gain-4 loop gain at DC was 5600, not beta times A0, about 6e5
     - The extracted core couples OUTP to INN with 0.376 fF and OUTP to INP with 0.023 fF, with
       nothing alike on the other side. That local feedback lies outside the Middlebrook break, and
       it also gives the gain error of -0.018% at tt_3v3_27.
     - The model takes beta from the capacitances and fits the gain-4 GBW from a tenth to three
       times the crossover. The asymmetric coupling in the drawn core is not mended.
   * - The model's slew records slowed after a reversal
     - With the input reversed, the output stands still for about 5 ns while the railed booster
       recovers.
     - The slew deck steps once from balance and then releases, which also gives the run-on of the
       branch that stops during the slew.
   * - The model's gain-4 settling is 16.0 to 27.0% slower than the transistors' at tt_3v3_27,
       ss_3v0_m40 and ff_3v6_m40, against the 15% of model_settle_agreement
     - During the step the NMOS booster on one side rails and its folding node charges by 1.2 V.
       When the booster comes back, the output overshoots once, and the tail then closes faster
       than the small-signal loop, 7.6 ns against 9.4 ns at ss_3v0_m40. A 2 mV step closes with the
       small-signal time constant, which the model matches. The model leaves that recovery out.
     - Not mended. Three attempts are recorded on the model page, section Settling: the tanh input
       stage alone, then the SAR charge decaying through its switches, then the branch that stops
       during the slew, which gave 25.3, 19.8 and 16.0% at tt_3v3_27 (``make model`` on revision
       7de7f78). A fourth, fitting the
       third-order form at the step's final output of +1 V in place of the balanced point, gave
       85.86 against 85.74 ns at ss_3v0_m40, so the small-signal loop at the end point is not the
       cause. The row stays on the pending list with its figures, and it is met within 4.5% at
       ss_3v0_125 and 5.5% at 125 C.

The PHI2 start at gain 4, ff_3v6_m40, step from -1 V to +1 V, from ``signoff sim`` of a probe deck on
the settle_g4 stimulus (schematic). PHI1 falls at 1885.5 ns and PHI2 rises at 1890.5 ns. Voltages are
differential, in V.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Output, reset on PHI1
     - Output, reset on inverse PHI2
     - OTA input, reset on PHI1
     - OTA input, reset on inverse PHI2
   * - 1885.5
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 1887.0
     - -0.188
     - -0.014
     - 0.120
     - 0.121
   * - 1889.0
     - -1.203
     - -0.020
     - 0.121
     - 0.124
   * - 1890.5
     - -1.983
     - -0.019
     - 0.123
     - 0.126
   * - 1892.0
     - -0.876
     - -0.312
     - -0.444
     - -0.310
   * - 1900.0
     - -0.112
     - 0.373
     - -0.261
     - -0.148
   * - 1910.0
     - 0.562
     - 0.859
     - -0.102
     - -0.034
   * - 1940.0
     - 0.996
     - 0.993
     - -0.001
     - -0.002

Gain-4 settling within 125 ns
-----------------------------

The stretch row settle_g4_fast asks for gain-4 settling within 125 ns at every corner. One
recorded attempt made it, with a third more input-pair gm and a booster placement redone for the
faster crossover, for 3.61 mW instead of 3.26 mW at tt. The figures come from ``signoff sim
signoff/lipfold.toml settle_g4 --corner C`` on the schematic, before at revision fdf26d7 and after
at revision b00454d.

.. list-table::
   :header-rows: 1

   * - Corner
     - 300 uA tail (ns)
     - 400 uA tail, re-placed (ns)
   * - tt_3v3_27
     - 112.49
     - 69.32
   * - ss_3v0_125
     - 153.81
     - 106.72
   * - ss_3v0_m40
     - 112.03
     - 73.35
   * - ff_3v6_m40
     - 88.02
     - 45.73

The larger pair brought 35% more speed at ss_3v0_125, more than its gm alone would give. The
faster slew ends nearer the final value, and the linear time constant after it fell from about
16 ns to about 12 ns. Every other row held at all four corners. The booster margins are 46.3
degrees (NMOS) and 54.4 degrees (PMOS) at ff_3v6_m40, loop_g1 keeps at least 88.1 degrees and
cm_loop at least 62.0 degrees. The least DC gain is 120.6 dB, the least headroom 0.150 V
(0.130 V in the worst of 10 mismatch samples at ss_3v0_m40), and settle_g1 takes at most 94.3 ns.
The gain-4 noise estimate at 125 C fell from 0.336 to 0.323 mV at ff_3v6_m40, because the larger
pair divides the sink noise by more gm.

Gain-4 noise estimate
---------------------

The specification's noise_g4 row asks for at most 0.35 mV rms at the gain-4 output at 125 C. The
model bench now gives that figure in every whole run, and the deck and make target of this first
estimate were removed with it, since the model's held network repeats them. This section keeps
the first estimate and the steps from it. ``make noise-estimate`` ran its deck at 125 C at the
four corners, on the schematic. The deck read the plate and feedback capacitance from two
small .ac runs, the sampled kT/C from those in its own arithmetic, and the amplify phase from one .noise run of
the closed gain-4 loop with the switches held, integrated from 10 Hz to 10 GHz at the SAR
stand-in's capacitors. ngspice has no periodic noise analysis and its devices are silent in a
transient, so this is an estimate that ignores how the switching folds noise.

The worst corner is ff_3v6_m40 at 125 C, where the bcs capacitors are smallest. At revision
92865c3 it gives the figures below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - How it is found
   * - kT at 398.15 K
     - 5.497e-21 J
     - Boltzmann's constant times the die temperature
   * - Plate capacitance, each side
     - 3.813 pF
     - four units and the input node, from 1 A at 1 MHz into the top plates in PHI1
   * - Feedback capacitance at gain 4
     - 0.900 pF
     - one unit, from 1 A at 1 kHz into the top plates in PHI2
   * - Sampled kT/C at the output
     - 0.228 mV
     - sqrt(2 x 5.497e-21 x 3.813e-12) / 0.900e-12, both sides added in power
   * - Amplify phase at the SAR capacitors
     - 0.228 mV
     - .noise of v(sarp,sarn), 10 Hz to 10 GHz
   * - Total
     - 0.322 mV
     - sqrt(0.228^2 + 0.228^2)

The amplify figure holds the SAR stand-in's own switch noise on its 2 pF, about 0.074 mV, which
a real SAR samples in its own right. Without it the total is about 0.314 mV. The other corners
at 125 C give 0.308 mV (tt_3v3_27) and 0.295 mV (ss_3v0_125 and ss_3v0_m40, whose wcs capacitors
are the same). The first estimate, with 0.80 pF units and L = 1 um sinks, was 0.380 mV, and the
entries in the table of failures above give the steps from there.

Start with RST_N tied high
--------------------------

With RST_N tied high from power-up the CMFB preset never happens, and the sense capacitors start
uncharged. The startup_tied bench shows that the PGA still starts. The output common mode starts
up to 0.16 V from its final value (1.51 V against 1.66 V at tt_3v3_27) and closes by about two
thirds each cycle as the refresh capacitors charge the sense capacitors, while the differential
samples are within 0.002 LSB from the first sample at every corner. These figures come from
``signoff sim signoff/lipfold.toml startup startup_tied`` at the four corners on revision fdf26d7
(schematic). On revision 92865c3 both benches give 1.49 us at ss_3v0_125 and ff_3v6_m40, which is
the bench's first sample.

Drawn core
----------

The core was drawn once its sizes and ports were frozen. The first drawing passed the kit's DRC
and LVS, but its wiring took the booster placement off its targets, and the notes above give the
steps that brought it back. The settling figures below compare the schematic of revision 3e113a1,
with its estimated wire loads, against the extracted core of revision 41fb1e1 with the other
blocks at the schematic level, both from the settle benches at the configuration's corners. The
schematic figures come from the whole run on a clean clone of 3e113a1, the extracted ones from
the seven-corner ``make crossings`` on 41fb1e1, whose settle benches are the configuration's.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_g4, schematic
     - settle_g4, extracted
     - settle_g1, schematic
     - settle_g1, extracted
   * - tt_3v3_27
     - 71.88 ns
     - 75.73 ns
     - 89.97 ns
     - 90.67 ns
   * - ss_3v0_125
     - 108.60 ns
     - 110.51 ns
     - 94.78 ns
     - 93.02 ns
   * - ss_3v0_m40
     - 77.04 ns
     - 67.79 ns
     - 80.32 ns
     - 79.88 ns
   * - ff_3v6_m40
     - 50.06 ns
     - 54.60 ns
     - 70.93 ns
     - 70.63 ns

The gain-4 step is 2 to 5 ns slower at three corners and 9 ns faster at ss_3v0_m40, where the
NMOS pair's real part is now 1.89 crossovers against 1.75 on the schematic. Every settling row keeps its limit
of 250 ns, and settle_g4_fast its stretch limit of 125 ns, with 110.5 ns at ss_3v0_125.

The placement rows on the extracted core, from ``make crossings`` at all seven corners on
revision 41fb1e1, lie within their bounds everywhere. The closest are pz_p_zero_g1 at 1.53 and
pz_n_zero_g1 at 1.55 (ss_bcs_3v0_125), pz_p_damping at 0.62 and boost_n_phase_margin at 46.9
degrees (ff_3v6_m40). The crossings page keeps the whole table.

CI time
-------

The release run, the whole ``.ci/run`` on a clean clone of revision 25f1813 with an empty HOME,
took 19 minutes 25 seconds on 8 cores. Its spec check took 954 s and its faults check 44 s. It
holds the supply_step bench, four runs of about 70 s, and the model bench's booster deck, about
15 s a run, which the run on revision 43ad239 below did not.

The whole ``.ci/run`` on a clean clone of revision 43ad239, with an empty HOME, took 19 minutes
21 seconds of wall time on 8 cores, against the 30 minutes that CI allows. Its
``signoff run signoff/ota_core.toml`` ended SIGNOFF PASS, and the spec check of
``signoff run signoff/lipfold.toml`` took 978 s and its faults check 50 s, with the verdict
SIGNOFF OPEN and model_settle_agreement, the one failing item, on the pending list. The benches
used about 7100 core-seconds, the most in the 40 gain-error samples (2500), the model's eight runs
(900), the two startup benches (1570) and the convert runs (750). The flow took 75 s and the logic
bench 4 s.

The run of revision acc1ba4, before the long transients moved to KLU with a 2 ns step ceiling,
took 29 minutes 40 seconds, with 11,100 core-seconds in its benches and no model, logic or flow
bench. The first run after the move, on revision 599ffe2 with the logic, the flow and the faults
but without the model, took 21 minutes 30 seconds and 8000 core-seconds while two more simulations
ran beside it. The run on revision bd2ecdf, with 24-cycle startup records, took 46 minutes 12
seconds, and the corner work's run on revision 4a3cbaf, all schematic, took 23 minutes 8 seconds.

Drawn core symmetry
-------------------

The input routes of the drawn core were mirrored so that every coupling of INP and INN matches
its mirror, the same coupling with P and N swapped in the net names, within 10% or 0.02 fF,
whichever is larger. The core_coupling bench of the drawn core's configuration gives the worst
pair as core_coupling_mismatch_ff, with a pair's score being its difference less whatever its 10%
band exceeds 0.02 fF. Device sizes and ports did not change. The figures below come from
``signoff extract signoff/ota_core.toml ota_core`` and ``python3 scripts/core_coupling.py`` on
the extraction, before on revision 2ac959a and after on revision 37c060d.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - INN coupled to OUTP with 0.376 fF and INP to OUTP with 0.023 fF, with nothing alike on the
       other side (core_coupling_mismatch_ff 0.4595 with the next entry)
     - The INN trunk stood 3.2 um from the OUTP trunk, with only CTRL between them, along the whole
       height of the input pair, and the INP trunk 4.8 um from it.
     - The input pair's trunks take the first two slots of the channel, and the outputs' trunks
       stand four slots from INN with the tail, tailtop and CTRL trunks between. No capacitor
       joins an output to an input now.
   * - INP coupled to VDDA with 0.602 fF against 0.102 fF on INN
     - Both input rows stacked their gate rails as tail, INP, INN and tail, INN, INP, so the upper
       row's top rail was INP, right under the VDDA bulk rail of the PMOS cascode row and the VDDA
       line from the bottom plate of a source-node capacitor. The lower row's top rail, INN, faced
       only the tail.
     - The rows stack their gate rails as INP, INN, tail and INN, INP, tail. Each input takes the
       lowest slot in one row and the middle slot in the other, and the dummies' tail rail shields
       both from the row above. INP to VDDA is now 0.054 fF against 0.047 fF.
   * - INP coupled to VSSA with 2.128 fF against 1.632 fF on INN, once the input trunks took the
       first two slots
     - The INP trunk then stood at the channel's edge with no wire on its left, so its side faced
       the substrate, while the INN trunk had the tail's trunk beside it.
     - A Metal4 guard of the tail stands in the slot left of INP, as long as the two input trunks,
       and joins the tail rails that pass under it. INP to VSSA is now 1.636 fF against 1.681 fF.

The cross couplings INP to SNP and INN to SNN rose from about 0.24 to about 0.63 fF, because each
input now takes the lowest gate slot in one row, next to that row's top drain rail. They match
within 0.051 fF against a band of 0.066 fF, and they stay small beside the 2.97 fF each input has
to its own folding node. The largest mismatch left is INP against INN to VDDA, 0.0078 fF.

The wiring moved little, and the booster placement was not redone. SNP and SNN gained 1.6 fF
each, SPP and SPN 0.5 fF, and the tail 4.8 fF from its guard. The extracted core's total went
from 1282 to 1290 fF, and its area from 45256 to 45666 um2, because the channel is one slot wider.
``signoff sim signoff/lipfold.toml pole_zero --corner tt_3v3_27,ss_3v0_125 -j 2`` gave the
placement rows below, with the layout of revision 2ac959a (before) and 37c060d (after), the core
extracted and the other blocks at the schematic level.

.. list-table::
   :header-rows: 1

   * - Row
     - Window
     - tt_3v3_27 before
     - tt_3v3_27 after
     - ss_3v0_125 before
     - ss_3v0_125 after
   * - pz_n_damping
     - 0.6 to 0.9
     - 0.7444
     - 0.7522
     - 0.7811
     - 0.7809
   * - pz_n_real_g1
     - 1.2 to 2
     - 1.8831
     - 1.8843
     - 1.8300
     - 1.8239
   * - pz_n_zero_g1
     - 1.5 to 2.5
     - 1.8153
     - 1.7700
     - 1.5973
     - 1.5920
   * - pz_n_real_g4
     - at least 3
     - 8.3201
     - 8.3315
     - 8.6469
     - 8.6253
   * - pz_p_damping
     - 0.6 to 0.9
     - 0.6850
     - 0.6917
     - 0.7710
     - 0.7712
   * - pz_p_real_g1
     - 1.2 to 2
     - 1.7717
     - 1.7737
     - 1.8158
     - 1.8127
   * - pz_p_zero_g1
     - 1.5 to 2.5
     - 2.0152
     - 1.9711
     - 1.6022
     - 1.5985
   * - pz_p_real_g4
     - at least 3
     - 7.8280
     - 7.8426
     - 8.5798
     - 8.5725

The gain-1 crossover at tt_3v3_27 moved from 75.44 to 75.52 MHz. Both zeros fell by 2.2 to 2.5% at
tt_3v3_27 and by under 0.5% at ss_3v0_125, more than 1.3% of added wiring on the folding nodes
would suggest, and the cause was not traced. The least zero is still pz_n_zero_g1 at 1.592
(ss_3v0_125) against its 1.5. The crossing corners were not run, where pz_n_zero_g1 stood at 1.55
before.

``signoff sim signoff/lipfold.toml convert --corner tt_3v3_27`` on revision 37c060d, with the core
extracted and the other blocks at the schematic level, gave 3.999977 at gain 4 and 1.000001 at
gain 1, with a residual of 0.0031 LSB. The whole run on revision 43ad239 gave 3.99927 and
0.999957, so the -0.018% at gain 4 came from the asymmetric coupling, as the entry on the gain-4
loop gain at DC in the table of failures above supposed. The model's way round it there was left
as it is. The gain_error bench of 40 mismatch samples and the loop-gain benches were not run.
``signoff sim signoff/ota_core.toml ota_core_gain --corner ss_3v0_125`` gave 117.71 dB, where the
whole run on revision 41fb1e1 gave 117.7 dB, and ``signoff run signoff/ota_core.toml --only spec
-j 2`` gave 124.60 to 127.31 dB at the other three corners with core_coupling_mismatch met.

The layout scripts now take every device's model, width, length and finger count, and every
capacitor's side, from the instance lines of the cell files. The GDS of the redrawn scripts
compared equal, layer by layer in KLayout, with the one drawn from sizes typed in the scripts.
A device name that the cell file lacks stopped ``make layout`` with "ota_main: no device xcasnn in
its cell file", and two sizes in a matched pair stopped it with "boost_p: xsrca and xsrcb differ
in size, which one row cannot draw". Both PMOS cascodes widened to 72 um in a scratch copy drew,
and DRC and LVS passed on it.

Booster bias sweep
------------------

These entries come from bringing ``make boost-sweep`` to the drawn core, with the figures of
``make boost-sweep`` at ss_3v0_125 and ff_3v6_m40 on revision 4842716 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - ``make boost-sweep`` refused the NMOS booster and ran only on the schematic core
     - The sweep scaled the finger counts of the tail and sinks, and the NMOS booster's five sink
       fingers against four tail fingers give no whole counts at most scales. It also scaled the
       boost_n and boost_p subcircuits, which the flat extraction of the core does not instance,
       so it needed ``--schematic``, which lacks the drawn wiring that the placement capacitors
       are sized for.
     - The sweep patches the extraction that signoff writes. It finds every finger of the swept
       devices by the nets, model and length that the schematics give, checks that they add up
       to the schematic's width in each instance, and scales the width of each with the finger
       count kept. The nominal point now equals the pole_zero bench's rows to their four printed
       decimals at both corners.
   * - The placement rows leave their windows at 0.71 and at 1.41 times the nominal booster bias
     - The zero rises 1.7 to 1.9 times for each doubling of the booster's bias, and the windows of
       1.5 to 2.5 crossovers and a damping of 0.6 to 0.9 are narrow against it. The corners already use much
       of them, with the NMOS zero at 1.60 crossovers at ss_3v0_125 and the PMOS zero at 2.38 at
       ff_3v6_m40. At 0.71 the NMOS zero is 1.17 at ss_3v0_125, and at 1.41 the PMOS damping is
       0.55 at ff_3v6_m40.
     - Not mended. The booster bias comes from bias_gen and follows the corner, so an error of
       30% is not expected, but how far mismatch moves it was not simulated.

Sizes that changed
------------------

The comments beside the devices give the reason for each size as it is now. These are the sizes
they replaced, with the change that moved them.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Before
     - Now, and why
   * - ota_main tail
     - 300 uA
     - 400 uA, for a third more input-pair gm once gain-4 settling aimed at 125 ns
   * - ota_main input pair
     - 150 uA a side, gain-4 crossover 9.85 MHz at ss_3v0_125
     - 200 uA a side, 12.96 MHz
   * - ota_main sinks
     - the first cut's gate area, gain-4 flicker noise 0.15 mV rms
     - L = 2 um, four times the gate area at the same gm/ID, 0.11 mV rms
   * - ota_main folding-node capacitors
     - 0.60 pF before the larger pair, then 0.37 pF over an estimated 10 fF of wiring
     - 0.26 pF over the 0.12 pF of drawn wiring
   * - ota_main source-node capacitors
     - 0.38 pF over an estimated 10 fF of wiring
     - 0.32 pF over 56 fF of drawn wiring
   * - boost_n placement capacitor
     - 0.16 pF over an estimated 8 fF
     - 0.135 pF over 29 fF of drawn wiring
   * - boost_p placement capacitor
     - 0.15 pF over an estimated 8 fF
     - 0.13 pF over 35 fF of drawn wiring

Datasheet writer
----------------

These entries come from making the datasheet writer shorter. It was tested with its pytest cases
and on two runs of revision 73761e0 at tt_3v3_27, ``signoff sim signoff/lipfold.toml loop_g1
settle_g4`` (extracted core) and settle_g4 and settle_g1 with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The datasheet could not name the revision of a whole run made on uncommitted files, and
       its search read every input file of every revision
     - The writer inferred the revision from the hashes that signoff records for the run's inputs.
     - ``make test`` takes the revision with ``git describe --always --dirty`` before its sign-off
       runs and writes it to ``build/test_revision.txt``, outside the folders that signoff empties.
       The writer reads that file and fails, naming ``make test``, when it is missing or garbled.
   * - plots.py and datasheet.py imported each other
     - The source labels lived in the writer, and the writer draws with plots.py.
     - The labels moved to scripts/source_labels.py, which both import.

Held network, supply step and offset
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - In the held network at ss_3v0_125 the gain-4 shorted bottom plates sat at 2.90 V and the
       top plates at 0.846 V, so the NMOS of the gain-4 short was off in every .ac and .noise that
       shares the network
     - Nothing but switch junctions reaches the shorted plates at gain 4, and their leakage at
       125 C, about 1 nA, outweighs a 1 Tohm tie. The top plates' 1 Tohm ties to VCMI lost
       0.15 V to the same leakage.
     - sc_array brings out BP1 and BN1. The held network drives the ties of both pairs of nodes
       from sub-hertz servos of gain 1e6, which hold the top plates at VCMI and the shorted plates
       at VOCM within 1 mV at ss_3v0_125, and leave every .ac above 1 Hz untouched.
       pole_zero at ss_3v0_125 moved by 0.2% (gain-1 crossover 61.44 to 61.57 MHz), and
       cm_loop, boost_loops and loop_g1 kept their figures to the printed digits.
   * - cm_loop stopped with "device already exists" once the held network tied the shorted
       plates
     - The bench had its own 1 Tohm ties on the same plates, under the names the network now uses.
     - The bench's own ties on the plates were removed. Its ties on the outputs stay.
   * - The model bench's booster deck probed xdut.snp and xdut.gnp and searched the fingers of
       xdut.xcore, which the shared core load moved one level down
     - The core fixtures now instance ota_core inside loaded_core, so the nets and the fingers
       sit under xdut.xcore.
     - The deck probes xdut.xcore.snp and xdut.xcore.gnp and searches xdut.xcore.xcore, and the
       decks that include the open-loop network set its servo_limit. The model bench at
       ss_3v0_m40 then gave the figures of the release run.
   * - ``make datasheet`` said that it wrote the page from uncommitted changes in a clean tree
     - It asked git for the revision after it had written its own plots, which then differed from
       the committed ones.
     - It takes the revision before the plots and leaves its own outputs out of the check, which
       a test with a case repository covers.
   * - A 100 mV step on VDDA during the gain-4 PHI2 moved the held sample by 0.102 LSB at
       tt_3v3_27 and 0.093 LSB at ss_3v0_m40 on the drawn core of revision 2ac959a
     - The unequal couplings of the two inputs (the drawn core symmetry entries above) turn the
       supply step into a differential input.
     - With the inputs' couplings mirrored, the supply_step bench gives 0.0029 LSB (tt_3v3_27),
       0.0041 (ss_3v0_125), 0.0018 (ss_3v0_m40) and 0.0039 (ff_3v6_m40), from ``signoff sim
       signoff/lipfold.toml supply_step`` on revision f028752. The row supply_step holds it to
       0.05 LSB.

Offset on the schematic and the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The untrimmed output offset sigma at gain 4 was 10.3 mV on the schematic core and 5.5 mV on the
extracted one. ``make offset`` runs the same 40 fixed seeds on the core alone at tt_3v3_27, with
a servo that holds the output at zero, on both netlists, once with the kit's whole mismatch model
and once with its width and length terms set to zero. The figures below are the input offset
sigma from that run on revision 6537094.

.. list-table::
   :header-rows: 1

   * - Mismatch terms
     - Schematic core
     - Extracted core
   * - All of the kit's
     - 1.94 mV
     - 1.31 mV
   * - Threshold and mobility only, no width and length spread
     - 1.25 mV
     - 1.10 mV

The kit scales the threshold and mobility spread of each instance with its total gate area, so
splitting a device into fingers leaves them alone. It also gives every instance a spread of 3 nm
in width and in length, whatever its size. A device of eight fingers drawn as one schematic
instance takes that spread once, while the extraction has one instance a finger and averages
eight draws, so the 3 nm on the input pair's 0.5 um length counts about the square root of eight
times less. Without those two terms the two netlists agree within the 16% that two 40-sample
estimates of a sigma spread, which settles the cause. Each finger of the drawn core is a gate of
its own in silicon, so the datasheet quotes the extracted core's offset, from the gain_error
bench of the whole run.

Large-signal model of the gain-4 step
-------------------------------------

The model bench's step no longer runs through a stopped branch fitted to the core's run-on. It runs
through a large-signal half circuit of the folded cascode, whose states are the differential output,
the two folding nodes and the two NMOS booster outputs. Every parameter comes from the bench's own
simulations at the corner, on the extracted core: the pair, branch and sink currents from the
drain currents of the core's fingers in an .op, the booster's gain and unity-gain frequency, the
cascode's gm and gds and the folding node's capacitance and leak from one .ac with 1 A into the P
folding node and the outputs at AC ground, and the booster's levels from a .dc sweep of that node.
The third-order fit stays for the loop crossover and the small-signal figures. The figures below
come from ``make model`` on revision 1f8e164 (the model's runs, extracted core). Each run's
settling against the transistors' is in ns, the transistors' being 75.61 (tt_3v3_27), 110.39
(ss_3v0_125), 67.69 (ss_3v0_m40) and 54.47 ns (ff_3v6_m40).

.. list-table::
   :header-rows: 1
   :widths: 10 42 12 12 12 12

   * - Attempt
     - What the model holds
     - tt_3v3_27
     - ss_3v0_125
     - ss_3v0_m40
     - ff_3v6_m40
   * - linear
     - third-order fit with a tanh input stage at the slew limit, the model without the stopped branch
     - 90.59 (+19.8%)
     - 118.07 (+7.0%)
     - 91.72 (+35.5%)
     - 71.52 (+31.3%)
   * - 1
     - half circuit: tanh pair, square-law cascodes, one-pole boosters stopped at their .dc levels
     - 89.34 (+18.2%)
     - 116.52 (+5.5%)
     - 90.54 (+33.8%)
     - 70.50 (+29.4%)
   * - 2
     - as 1, with the folding node, booster unity gain and cascode gm moved to give the fit's z1, Re, zeta
     - 89.65 (+18.6%)
     - 116.96 (+5.9%)
     - 90.72 (+34.0%)
     - 70.76 (+29.9%)
   * - 3
     - as 1, with the booster's own pair a tanh of its tail over its gm, so its output slews
     - 88.88 (+17.6%)
     - 116.35 (+5.4%)
     - 90.01 (+33.0%)
     - 70.10 (+28.7%)
   * - 4
     - as 1, with the folding node's leak from the .dc sweep with the cascode off
     - 89.91 (+18.9%)
     - 116.48 (+5.5%)
     - 90.38 (+33.5%)
     - 70.76 (+29.9%)
   * - 5
     - as 3 and 4 together
     - 90.32 (+19.5%)
     - 116.32 (+5.4%)
     - 91.89 (+35.7%)
     - 71.61 (+31.5%)

Attempt 3 is the best at every corner and is the model that the bench prints. At 125 C it agrees
within 5.8% at every corner. The row still misses at tt_3v3_27, ss_3v0_m40 and ff_3v6_m40, and the
fitted stopped branch that it replaces did better there (16.0, 26.7 and 27.0%). Tuning stopped
after these attempts.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - A closed cascode still passed up to 40 uA in the half circuit, at ss_3v0_m40
     - The cascode's gds term was added to the square law, so it carried current with the channel
       closed once the folding node fell below rest.
     - The gds part now scales with the channel's own current. The attempts above are all with the fix.
   * - The half circuit's small-signal pair is not the fit's: z1 123.6 against 147.6 MHz, Re 249.1
       against 150.1 MHz, zeta 1.03 against 0.737 at ss_3v0_m40, alike at every corner
     - Not found. The .ac fits with a residual under 0.5%, and the booster's unity-gain frequency,
       148.6 MHz, lies next to the fit's z1. The cascode passes 0.23 mS of gds beside its 1.15 mS of
       gm, which pulls z1 down and damps the pair.
     - Not mended. Attempt 2 forces the fit's pair onto the half circuit and moves the step by under
       half a nanosecond, so the pair is not what the row misses by.
   * - The folding node rose only to 1.0 V in the model against 1.48 V in the transistors, at
       ss_3v0_m40
     - The .ac gives the folding node 72 uS of leak, but the .dc sweep with the cascode off gives
       14 uS. A transient of the whole PGA run once outside the bench, with the folding
       nodes, booster outputs and finger currents saved, gave the 1.48 V, the cascode off from 3 to
       27 ns and the booster coming back from 0.045 V at about 0.19 V/ns.
     - Attempts 4 and 5 take the leak from the sweep, and attempt 3 the booster's slew from its own
       pair (0.198 V of linear range, 0.18 V/ns). With both, the model follows the transistors'
       output within 0.01 V up to 24 ns.
   * - After 24 ns the output of attempt 5 falls back where the transistors' passes its final value
     - Its folding node falls to -0.07 V, where the transistors' stops at about 0.17 V as
       the sinks leave saturation, and its cascode comes back with 167 uA, because the square law
       carries the small-signal gds across 0.6 V of drain voltage.
     - Not mended, since tuning stopped. Attempt 3, which the bench prints, does the same: its
       folding node falls to 0.06 V and its cascode comes back at 24 ns with 130 uA, 3 ns before the
       transistors'. The half circuit needs the sinks' saturation and a large-signal output
       conductance of the cascode, each from a sweep of the bench's own.

The half circuit costs each run of the bench about 50 s more than the stopped branch did, 15 s for
the booster deck and about 35 s more for the model, most of it in the 4096-sample SFDR record
through solve_ivp. The whole run's eight runs of the bench take about 400 core-seconds more. This is
read from the runs' clock.json of ``make model`` on revision 1f8e164, and no whole run was made.

Phase control for gain 16
-------------------------

pga_ctrl registers RANGE16 with RANGE at the rising edge of PHI1 and drives six more lines for the
gain-16 range: amplify_b, short_b, autozero, noise_hold, cm_select and output_reset. The lines that
PHI1 or PHI1E gate (sample_early, autozero, noise_hold, cm_select and output_reset) rise on the same
edge that loads the range registers. Each is therefore ANDed with a copy of its phase delayed past
the registers' clock-to-output, so that it rises late and still falls on time.

Late phase copies
~~~~~~~~~~~~~~~~~

Each copy is three sg13g2_dlygate4sd3_1 that the RTL instances by name. You find them as
phi1_delay_first to phi1_delay_third and phi1e_delay_first to phi1e_delay_third in the synthesised
netlist cells/pga_ctrl.spice and in the flow's final netlist. The synthesis script stops if one is
missing, and so does the flow script. The flow marks them untouchable, which keeps buffer removal
and timing repair off them, and releases them only while the clock tree is built.

The table gives the delays from OpenSTA on the Yosys netlist with the kit's Liberty, 1 ns edges at
the pins and 5 fF on each output, without wires. They were read while the delay was chosen, on the
netlist of revision 9156420.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Delay from the PHI1 pin
     - slow cells, 1.08 V, 125 C
     - fast cells, 1.32 V, -40 C
   * - Range register, clock to output
     - 0.59 ns
     - 0.29 ns
   * - Two delay gates
     - 1.42 ns
     - 0.65 ns
   * - Three delay gates (chosen)
     - 1.99 ns
     - 0.90 ns

Two gates would have left 0.06 ns between the fast corner's copy and the slow corner's clock to
output. Three give a copy later than the registers' output at each cell corner, even against the
other corner's register. On the transistors the gain-16 lines rise 1.2 ns after sample at
tt_3v3_27 and 1.9 ns after it at ss_3v0_125, at the logic outputs of the range_glitches runs below.

The flow asks each copy to rise 0.2 ns after each register output has settled, as a data check
with the copy as the reference edge. PHI1E is declared a clock for it, rising with PHI1 as the
architecture's phase timing has it. A PHI1E that rose earlier than PHI1 would take its lead off
this margin. The check is the worst setup path of the routed design at the fast corner.

Runs and figures
~~~~~~~~~~~~~~~~

The logic and flow figures come from revision 9156420 and again, the same, from revision 4e53804.
The range_glitches figures come from revision bc3956f. Each run was
``signoff sim signoff/lipfold.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench, corner
     - Result
   * - logic, tt_3v3_27 (no analog corner)
     - failures 0 and reset_unknown 0. The self-checking bench made 51,492 checks on the RTL and as
       many on the kit-cell netlist, 31,412 of them also against the first release's lines. The
       reset test took 6560 samples of 32 copies, 28 of which showed an unknown output before the
       reset.
   * - logic with the planted fault (range registers on the falling PHI1 edge)
     - failures 167,436, run by hand on a patched copy
   * - flow (slow and fast cell corners, 5% derate)
     - setup slack 0.247 ns (fast corner, the data check of the PHI1 copy against the RANGE16
       register), hold slack 4.595 ns, 0 route violations. At the slow corner the PHI1 copy rises
       2.16 ns after the pin and the RANGE16 register's output settles at 1.13 ns, a check slack of
       0.83 ns. The flow took 75 s.
   * - range_glitches, tt_3v3_27, ss_3v0_125, ss_3v0_m40 and ff_3v6_m40
     - 0 pulses at all four, on the 12 logic outputs and 24 switch lines, about 150 to 160 s of
       one core each at tt_3v3_27 and ss_3v0_125
   * - range_glitches, plain phase copies, tt_3v3_27 and ss_3v0_125
     - 10 pulses at both, run by hand on a scratch copy, all on the logic side

The range_glitches bench runs the transistor-level pga_ctrl (the kit's standard-cell SPICE) with a
level_shift on each line and 30 fF of wire on each switch line (20 fF on S1E and S1EB). Its record
starts in the reset and runs a gain 4, 16, 1, 16, 4 sequence at 1 MS/s. RANGE16 rises during PHI2
for the changes into gain 16, and the changes out of gain 16 end 2 ns and 1 ns before the PHI1
edge starts. benches/range_glitches.py takes the expected edges of every line from the line
equations and the pins. It counts a pulse for each excursion across half the supply that is no
expected edge, and for each excursion under 2 ns wide. An expected edge that never comes ends the
bench with no figure.

With plain copies in place of the late ones, each change into gain 16 pulses sample_early and each
change out of it pulses autozero, noise_hold, cm_select and output_reset, for about 0.2 ns at the
logic outputs (2 pulses on each of five lines). The level shifters' latches filter these pulses,
so the switch lines stay still at both corners. The bench therefore judges the logic outputs as
well as the switch lines.

Failures and fixes
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - With the plain phase copies of the first RANGE16 netlist, sample_early, autozero,
       noise_hold, cm_select and output_reset pulse for about 0.2 ns at each change into or out of
       gain 16 (10 pulses at tt_3v3_27 and ss_3v0_125)
     - These lines rise on the PHI1 edge that loads the range registers, so the old range shows
       for the registers' clock-to-output.
     - Each line is ANDed with a copy of its phase delayed by three kit delay gates.
   * - The clock tree stage stopped with ODB-0370, "Attempt to disconnect term A of dont_touch
       instance phi1_delay_first"
     - The clock tree splits the PHI1 net, which feeds the first delay gate as well as the
       registers.
     - The gates are released before the clock tree and kept again after it, before timing repair.
   * - A minimum delay to the copies' output pins drew "is not a valid endpoint" at every stage,
       and its bound, the slow corner's clock-to-output, left out the clock tree, which brings the
       registers' clock 0.74 ns after the pin at the slow corner
     - A fixed bound can't follow the clock tree's latency, which differs at each corner.
     - Data checks take each copy as the reference edge of each register output, at each corner.
   * - The range_glitches count first stopped with "waveform time does not rise step by step"
     - ngspice printed several steps at one breakpoint under one seven-digit time.
     - The count keeps the last step at a repeated time.
   * - The switch lines alone showed no pulse with the plain copies
     - The level shifter's latch needs a longer pulse than the 0.2 ns glitch to flip.
     - The bench judges the logic outputs at half VDDD as well as the switch lines.
   * - The first release's logic bench outputs give no figure any more
     - The bench must now show that it checked the lines against the first release as well.
     - The old cases stay in the tests as outputs that must fail.


Gain-16 array and CMFB
----------------------

This section covers the sixteen-unit array, the second CMFB pair and the RANGE16 plumbing of the
gain-16 work. Every figure here is from ``signoff sim`` on the extracted core with the other blocks
schematic, unless it says otherwise. The figures after the change are from revision 182a971 with
the Newton start of the held network added, which changed only the ss_3v0_m40 figures below. The
figures before it are from revision 39f5642, run from a clean copy of that revision.

Sizes
~~~~~

The kit's cap_cmim has 1.5 fF/um2 of area and 0.04 fF/um of perimeter, so a 12.86 um square gives
250.1 fF and sixteen of them 4.00 pF, as the four 25.75 um units did. The plan's 12.87 um gives
250.5 fF. The switches of each group follow its capacitance, so the groups that flip together at
gain 1 and gain 4 keep the first release's total widths.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Device
     - Size
     - Reason
   * - Autozero switches, TOPP to VOUTP and TOPN to VOUTN
     - NMOS 16/0.6 um, two fingers
     - About 340 ohm at ss 125 C. With the 4.3 pF top plate its pole sits near 110 MHz, five times
       the autozero crossover.
   * - Noise-hold capacitor and its two switches
     - 48.25 um square (3.50 pF), NMOS 20/0.6 um
     - About 270 ohm at ss 125 C and 140 ohm at tt, near the plan's 200 ohm
   * - Noise-hold reset, each plate to VCMI on SNHB
     - NMOS 1/0.6 um
     - Holds the capacitor's plates at VCMI outside the gain-16 PHI1, so it joins the outputs with
       no charge and the held network has an operating point
   * - Group B short (gain 16)
     - tgate 2.5/5 um
     - About 1.9 kohm at ss, 0.7 ns on B's 0.375 pF series path
   * - CMFB plate switches, both pairs
     - tgate 1.5/3 um at the outputs, NMOS 2/0.6 um at CTRL
     - A pole near 250 MHz with 0.15 pF, 2.2 fF on each output

Parasitic budget
~~~~~~~~~~~~~~~~

The junction figures come from a deck of each added device alone, off and biased as in the gain-1
PHI2, read with a 1 MHz .ac at the tt_3v3_27 and ss_3v0_125 models. That deck ran outside the
project with ngspice. The wire figures are estimates and stand in cells/pga.spice and the held
network.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Load added by gain 16
     - Node
     - tt_3v3_27
     - ss_3v0_125
   * - Autozero switch, source side
     - top plate
     - 9.1 fF
     - 9.5 fF
   * - Top-plate wiring of 16 units and the autozero route
     - top plate
     - 20 fF
     - 20 fF
   * - Total against 70 fF
     - top plate
     - 29.1 fF
     - 29.5 fF
   * - Autozero switch, drain side
     - output
     - 6.6 fF
     - 6.9 fF
   * - Noise-hold switch, drain side
     - output
     - 8.3 fF
     - 8.6 fF
   * - CMFB plate switches of both pairs
     - output
     - 4.4 fF
     - 4.7 fF
   * - Group B short, through B's flip at gains 1 and 4
     - output
     - 3.6 fF
     - 3.8 fF
   * - Flip and sampling switches split into groups A and B
     - output
     - 4.5 fF
     - 5.1 fF
   * - Output wiring to the new switches and the second pair
     - output
     - 8 fF
     - 8 fF
   * - Total against 40 fF
     - output
     - 35.4 fF
     - 37.1 fF

Before and after
~~~~~~~~~~~~~~~~

``signoff sim signoff/lipfold.toml pole_zero loop_g1`` at the four corners and
``signoff sim benches/crossings.toml pole_zero loop_g1`` at the three crossings gave these. The
gain-1 crossover is pole_zero's, and each cell gives the first release's figure, then the new one.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Crossover g1, MHz
     - pz_n_real_g1
     - pz_n_zero_g1
     - pz_p_real_g1
     - pz_p_zero_g1
     - phase_margin_g1, deg
   * - tt_3v3_27
     - 75.52, 73.11
     - 1.884, 1.939
     - 1.770, 1.869
     - 1.774, 1.827
     - 1.971, 2.076
     - 90.8, 91.4
   * - ss_3v0_125
     - 61.64, 59.81
     - 1.820, 1.869
     - 1.589, 1.671
     - 1.809, 1.860
     - 1.595, 1.673
     - 94.2, 95.3
   * - ss_3v0_m40
     - 80.01, 77.35
     - 1.893, 1.951
     - 1.731, 1.827
     - 1.682, 1.736
     - 2.123, 2.237
     - 94.6, 95.3
   * - ff_3v6_m40
     - 91.12, 88.15
     - 1.868, 1.922
     - 1.909, 2.021
     - 1.699, 1.751
     - 2.371, **2.508**
     - 88.7, 89.2
   * - ff_3v0_125
     - 69.42, 67.19
     - 1.792, 1.844
     - 1.653, 1.749
     - 1.837, 1.893
     - 1.669, 1.761
     - 89.9, 90.7
   * - ss_bcs_3v0_125
     - 69.09, 66.85
     - 1.748, 1.800
     - 1.541, 1.629
     - 1.816, 1.871
     - 1.528, 1.612
     - 92.0, 93.1
   * - ff_wcs_3v0_125
     - 61.82, 59.98
     - 1.871, 1.929
     - 1.707, 1.760
     - 1.835, 1.891
     - 1.744, 1.797
     - 91.6, 92.5

The gain-1 crossover fell by 3.0 to 3.3% at every corner, within the 5.5% that the plan allows
for pz_n_real_g1, which stays at 1.951 or less. pz_p_zero_g1 at ff_3v6_m40 rose from 2.371 to
2.508 and leaves its window, which ends at 2.5. The figures of the other pz rows stay in their
windows. The gain-4 crossover fell by 2.1 to 2.3%.

``signoff sim signoff/lipfold.toml settle_g1 settle_g4 --corner tt_3v3_27`` gave settle_g1
94.15 ns against 90.9 ns and settle_g4 76.1 ns against 75.4 ns in the first release's whole run.
``signoff sim signoff/lipfold.toml cm_loop`` gave cm_phase_margin 74.9 deg at tt_3v3_27 (77.2 deg
in the first release), 70.8 deg at ss_3v0_125 and 77.6 deg at ff_3v6_m40, and found no operating
point at ss_3v0_m40. boost_loops at tt_3v3_27 and ss_3v0_m40 gave 49.0 and 51.0 deg for the NMOS
boosters and 52.0 and 51.4 deg for the PMOS ones.

Gain-16 settling
~~~~~~~~~~~~~~~~

``signoff sim signoff/lipfold.toml settle_g16`` on revision 182a971 gave these. The gap excursion
is the largest move of the differential output from PHI1E falling to PHI2 rising, over both gaps
of the record. Each output also moves on its own by the common-mode step from VCMI toward VOCM, as
the first CMFB pair takes over, and the bench prints that move beside it.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - settle_g16 (at most 480 ns)
     - gap_excursion_g16 (at most 0.1 V)
     - Each output's move in the gap
   * - tt_3v3_27
     - 288.4 ns
     - 8.8 mV
     - 0.41 V
   * - ss_3v0_125
     - 382.4 ns
     - 10.9 mV
     - 0.24 V
   * - ff_3v6_m40
     - 229.5 ns
     - 6.0 mV
     - 0.55 V

At tt_3v3_27 both outputs dip together to about 0.63 V for a fraction of a nanosecond when PHI1
falls, on the bottom-plate kick, while the reset holds them together.

Failures met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - pz_p_zero_g1 2.508 at ff_3v6_m40, against at most 2.5
     - The new parts load the outputs and top plates and the gain-1 crossover fell 3.3%, from
       91.12 to 88.15 MHz. The fitted zero also rose from 216.05 to 221.03 MHz, although the core's
       responses were the same byte for byte, because pole_zero fits up to five gain-1 crossovers
       and that band moved with the crossover.
     - Not mended, and the core is not redrawn. Outside the project, a copy with the autozero
       switches at 10 um, the noise-hold switches at 12 um, group B's short at 1.5/3 um and the
       CMFB plate tgates at 1/2 um gave 2.488 at ff_3v6_m40 and pz_n_real_g1 1.930 at ss_3v0_m40.
       That holds the row by 0.5% and puts the noise-hold switches near 450 ohm at ss, against
       the plan's 200 ohm.
   * - loop_g1 read a crossover of 87.4 MHz at tt_3v3_27, against 75.5 MHz before the change
     - The held network had no operating point. The second CMFB pair's plates and the
       noise-hold capacitor float in every held state at gains 1 and 4, ngspice fell back to a
       transient operating point, and the outputs sat at 0.97 V, where no servo had acted.
     - The noise-hold capacitor's plates are reset to VCMI outside the gain-16 PHI1, in the cell,
       and the held network ties the second pair's plates to their refresh levels through
       1 Gohm while that pair is off duty.
   * - pole_zero and loop_g1 at ss_3v0_m40 again fell back to a transient operating point, with
       the outputs at 0.45 V and a crossover 5.3% low
     - Newton found no operating point from its own start.
     - The held network starts the outputs at VOCM with a nodeset. The crossover then fell 3.3%,
       as at the other corners, and the other corners' figures stayed the same to every printed
       digit.
   * - cm_loop found no operating point in PHI1 at ss_3v0_m40
     - Not found. Removing any one of the new parts in turn did not help, and neither did more
       gmin or source steps, a nodeset on CTRL and the top plates, or ties of 1 Mohm. With KLU the
       operating point was found there, 72.9 deg, but then not at ss_3v0_125.
     - Not mended. The bench stays on Sparse, which finds the operating point at the other three
       corners.
   * - The planted CMFB fault (sense capacitors ten times wide) now fails pz_n_real_g1 by a thin
       margin, 2.008 at tt_3v3_27
     - The first pair's sense capacitors now sit behind their plate switches, about 2.5 kohm at
       tt, so the wide capacitors load the outputs less at the crossover.
     - Not mended. The patch now names the first pair's capacitors.
   * - pz_p_zero_g1 2.508 at ff_3v6_m40 with the first sizes above
     - As in the first entry of this table.
     - The autozero switches went to 10 um, the noise-hold switches to 12 um, group B's short to
       1.5/3 um and the plate tgates of both CMFB pairs to 1/2 um. ``signoff sim
       signoff/lipfold.toml pole_zero loop_g1 --corner ff_3v6_m40,ss_3v0_m40`` on revision 73b45dc
       with the smaller switches gave pz_p_zero_g1 2.4884 at ff_3v6_m40 and pz_n_real_g1 1.9301 at
       ss_3v0_m40, with gain-1 crossovers of 88.82 and 78.18 MHz. The noise-hold switches are now
       about 450 ohm at ss_3v0_125 against the plan's 200 ohm, and the autozero switch's pole with
       the top plate about 68 MHz.

Datasheet for gain 16
---------------------

The writer now gives release 1.1 with its three ranges, a gain-16 section and the gain-16 step.
It reads which rows are the project's own from the configuration, as the rows of
signoff/lipfold.toml itself and not of the limits file that it includes. signoff refuses a key
it does not know, so a row cannot carry its range. The writer takes a row as a gain-16 row when
its name ends in _g16 or its about text names gain 16 ("gain 16", "gain-16" or a gain sequence
holding 16, as range_glitches has). A later gain-16 row that names gain 16 in neither place would
stand in the specification table instead, still marked the project's own. These were tested with
the pytest cases, and the writer ran once on the project's configuration in a scratch copy, with
five figures written by hand and the plots left out. No whole run of gain 16 was there, so
doc/datasheet.md was not written again, and ``make settle-schematic`` with settle_g16 was not run.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Every row of the drawn core's test case was marked the project's own, core_gain too
     - The case kept its corners and limits in core.toml itself, which includes no file, unlike
       signoff/ota_core.toml.
     - The case's corners and core_gain moved to core.limits.toml, which core.toml includes, so
       core_gain is the specification's and coupling_mismatch the project's own, as in the
       project.
   * - The test of a run without gain-16 figures stopped with "row range_glitches has figures in
       values.csv but no line in table.md"
     - The test dropped the lines holding g16, and range_glitches names gain 16 only in its about
       text, so its table line went and its figures stayed. The writer was right to stop.
     - The test drops the gain-16 rows from values.csv by name.


Model at gain 16
----------------

The model bench now gives the gain-16 range as well. It keeps the OTA of gain 4, its open-loop
fit, its finite-gain curve, its half circuit and its delay, and takes the feedback factor, the load
and the gain-bandwidth from two decks of its own in the gain-16 states of the held network, a
Middlebrook loop gain (loop_g16) and a held deck (held_g16). The transistors' step is the
settle_g16 bench's run include, simulated in the same run. The figures below come from
``signoff sim signoff/lipfold.toml model`` on copies of this branch at revision 1866ded merged with
the array's branch, which has not yet reached its first milestone: at revision 182a971 for
tt_3v3_27, ss_3v0_125 and the runs at 125 C, and at revision 03b0102, which starts the held
network's outputs at VOCM, for ss_3v0_m40 and ff_3v6_m40. They are figures of the model bench, on
the extracted core with the other blocks at the schematic level. No run of the merged branch itself
is in these notes yet.

.. list-table::
   :header-rows: 1

   * - Run
     - beta
     - Crossover (MHz)
     - Model (ns)
     - Transistors (ns)
     - Difference (%)
   * - tt_3v3_27
     - 0.0593
     - 5.136
     - 287.36
     - 288.37
     - -0.4
   * - tt_3v3_27 at 125 C
     - 0.0593
     - 4.352
     - 337.56
     - 342.92
     - -1.6
   * - ss_3v0_125
     - 0.0596
     - 3.905
     - 378.01
     - 382.36
     - -1.1
   * - ss_3v0_m40
     - 0.0595
     - 5.141
     - 288.79
     - 288.36
     - +0.1
   * - ff_3v6_m40
     - 0.0589
     - 6.503
     - 225.52
     - 229.45
     - -1.7
   * - ff_3v6_m40 at 125 C
     - 0.0590
     - 4.882
     - 299.65
     - 306.50
     - -2.2

The gain-16 step hardly slews, so the linear loop and every attempt of the half circuit give the
same time within 0.5 ns. The plan's 3.6 MHz and 405 ns at ss_3v0_125 became 3.9 MHz and 382 ns. The
OTA gives the same 1.27 mS at the output as planned, but beta is 0.0596 against 0.056 and the
gain-16 load 3.09 pF against 3.18 pF.

The noise row binds at 125 C. The terms are in mV rms at the output, the buffer's plate noise in
uV rms.

.. list-table::
   :header-rows: 1

   * - Run
     - kT/C
     - Buffer on the plates
     - Offset sample
     - Amplify
     - Total
     - Total without flicker
   * - tt_3v3_27 at 125 C
     - 0.861
     - 67.8
     - 1.143
     - 0.543
     - 1.530
     - 1.441
   * - ss_3v0_125
     - 0.819
     - 68.6
     - 1.150
     - 0.537
     - 1.511
     - 1.415
   * - ff_3v6_m40 at 125 C
     - 0.909
     - 68.2
     - 1.155
     - 0.553
     - 1.571
     - 1.488

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The gain-4 loop's gain-bandwidth fit missed its residual, 0.0516 against at most 0.05, at
       ss_3v0_125
     - The sixteen-unit array gives the gain-4 loop a phase lead above its crossover, 6.8 degrees at
       three crossovers against 6.2 with the array's first draft, which the third-order form does
       not hold.
     - The fit ends at two crossovers, where the residual is 0.036. The fitted gain-bandwidth moves
       by 0.05%, from 53.20 to 53.18 MHz.
   * - In the gain-16 PHI1 the held network held the outputs and top plates at VOCM, 0.5 V above
       VCMI at ss_3v0_125, with the top-plate ties driven to -508 kV
     - The held network's CMFB servo aims at VOCM in every state, and the top-plate servo's ties
       cannot move plates that the autozero switches join to the outputs.
     - The bench sets VOCM to VCMI's 1.0 V for the PHI1 run, which moves only the common mode of the
       tracking bottom plates, and prints the levels. A run whose outputs or plates sit more than
       50 mV from VCMI gives no gain-16 noise figure (8.8 mV at ss_3v0_125).
   * - Every operating point of the held network failed over to a transient one with the array's
       first draft, and loop_g4 took 27.1 s instead of 6.2 s
     - The second CMFB pair's plates had no DC path while off duty.
     - Mended on the array's side with 1 Gohm ties. With them every held deck at ss_3v0_125 finds
       its operating point directly.
   * - At ss_3v0_m40 every held deck fell over to a transient operating point, so the gain-4 and
       gain-16 loop fits missed their residual (0.061 and 0.129), and at ss_3v0_m40 and ff_3v6_m40
       the gain-16 PHI1 left the outputs 0.34 and 0.52 V below VCMI
     - ngspice found no operating point of the held network at -40 C with the second CMFB pair, and
       its transient fallback leaves the sub-hertz servos where they started.
     - The array's branch now starts the outputs at VOCM, and with it both loop fits hold (0.032 and
       0.014 at ss_3v0_m40). The gain-16 PHI1 at -40 C still has no operating point, as in the
       array's cm_loop, so those runs give no gain-16 noise figure, which binds only at 125 C, and
       the rest of their figures stand.
   * - The offset sample on every device of the plates was 156.6 uV, 2.63 mV at the output, and the
       total 2.80 mV, at ss_3v0_125
     - The sampling switches of group C (75 uV a side) and the autozero switches (41 uV) make most
       of it, above 1 GHz. That is the switches' thermal charge, which the kT/C term already
       counts.
     - The offset-sample term counts the buffer's blocks (OTA, bias, CMFB), 68.6 uV. The figure
       with every device is printed beside it and not added.
   * - noise_g16 misses 1.5 mV at every 125 C run, by up to 0.071 mV (ff_3v6_m40)
     - The buffer leaves 68 uV on the plates against the plan's 44 uV. The input pair's fingers
       give it, each with induced gate noise (9.0 uV) above its channel noise (6.7 uV), and gate
       noise sits on the plates directly, so the noise capacitor barely limits it. One-off runs of
       the PHI1 deck at ss_3v0_125 outside the bench, on the array's first draft, gave 70.0, 67.9 and
       66.7 uV with 3.5, 5.3 and 7.0 pF across the outputs, and 47.9 and 54.7 uV with the .noise
       ending at 100 MHz and 1 GHz instead of 10 GHz. The estimate also keeps the OTA's flicker
       noise in both phases, which the offset sample cancels in part. Without flicker the total
       is 1.415 to 1.488 mV.
     - Not mended, since the array is not the model's part. The row is on the pending list with its
       best figure. A larger noise capacitor does not mend it. What the sample's aperture passes
       above 1 GHz, and a flicker term weighted by the offset sample, would each need a bench of
       their own.

The gain-16 decks cost each run of the bench 16 to 46 s for loop_g16 and held_g16 together and 77
to 110 s for the gain-16 step, read from the runs' logs above. held_g16 took 9.5 s at ss_3v0_125
and 27.6 to 37.6 s at the other corners, where its PHI1 operating point falls over to a transient
one. The eight runs of a whole run hold about 1000 core-seconds more than before, 860 of them in
the gain-16 steps.


Gain-16 loop benches
--------------------

Three benches judge the loops of the gain-16 range. They all simulate the extracted core, with the
other blocks at the schematic level.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Bench
     - Row
     - What it does
   * - az_loop
     - az_phase_margin, at least 60 deg, project row
     - Middlebrook break at the OTA inputs in the held gain-16 PHI1, where the OTA runs as a
       unity-gain buffer through the autozero switches with the noise-hold capacitor across the
       outputs. It stops with an error line unless the autozero, noise-hold and second-pair lines
       are high, the top-plate, reset and amplify lines low, and both outputs within 5 mV of VCMI.
   * - cm_loop
     - cm_phase_margin (locked), the lowest of its states
     - The first release's three states and the gain-16 PHI1 (sample_g16), where the second CMFB
       pair holds the outputs at VCMI. Each state's crossover and margin are printed. In
       sample_g16 the state check compares the common mode with VCMI and also reads the autozero
       and pair-select lines. Each output must be within 5 mV of the state's target.
   * - cm_drift_g16
     - cm_drift_g16, at most 10 mV, ss_3v0_125 and ff_3v6_m40, project row
     - 20 gain-16 cycles right after reset, with full-scale inputs of +62.5 mV and -62.5 mV in
       turn. The deck reads the output common mode 2 ns before PHI1E falls and at the sample
       instant, 2 ns before the SAR stand-in opens, and prints both for each cycle. The figure is
       the largest distance of either phase's value from that phase's first value. Each phase
       must end nearer its own target (VCMI in PHI1, VOCM in PHI2) than the other one, or the
       deck stops, since a range that never took would give no drift.

The held network's common-mode servo aims at VCMI in the gain-16 PHI1 and at VOCM otherwise. Its
first CMFB pair, off duty in that state, gets 1 Gohm ties across its plate switches there.

Runs and figures
~~~~~~~~~~~~~~~~

Each run was ``signoff sim signoff/lipfold.toml BENCH --corner C`` on the content of revision
eb28b82, extracted core with the other blocks schematic. Two other simulations of another worktree
shared the machine, so the times are upper bounds.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - Corner
     - Result
   * - az_loop
     - tt_3v3_27
     - 91.2 deg at 21.2 MHz, 6 s
   * - az_loop
     - ss_3v0_125
     - 92.4 deg at 15.9 MHz, 6 s
   * - az_loop
     - ss_3v0_m40
     - 92.0 deg at 20.9 MHz, 9 s
   * - az_loop
     - ff_3v6_m40
     - 90.4 deg at 27.4 MHz, 8 s
   * - cm_loop, sample_g16
     - tt_3v3_27
     - 91.1 deg at 4.59 MHz (the bench's figure 74.9 deg from PHI1 at gain 1 and 4), 20 s
   * - cm_loop, sample_g16
     - ss_3v0_125
     - 92.0 deg at 3.39 MHz (figure 70.8 deg), 19 s
   * - cm_loop, sample_g16
     - ff_3v6_m40
     - 90.6 deg at 5.81 MHz (figure 77.6 deg), 22 s
   * - cm_loop
     - ss_3v0_m40
     - no figure, the first release's PHI1 state finds no operating point (below), 213 s
   * - cm_drift_g16
     - ss_3v0_125
     - 65.7 mV, missed, 702 s
   * - cm_drift_g16
     - ff_3v6_m40
     - 194.8 mV, missed, 875 s
   * - cm_drift_g16
     - tt_3v3_27 (outside the row's corners)
     - 113.3 mV, missed, 772 s

The first release's three states of cm_loop kept their crossovers and margins to the printed
digits at tt_3v3_27, ss_3v0_125 and ff_3v6_m40, against the same bench on revision 186c27f.

The gain-16 PHI1 state alone, in a scratch copy of cm_loop with the starting point that az_loop
uses, gave 91.7 deg at 4.83 MHz at ss_3v0_m40.

The output common mode of cm_drift_g16 settles geometrically, by about a quarter of the remaining
step a cycle, from its first value to a steady one, which it reaches within about 12 cycles and then
holds within 0.5 mV. The PHI1 value goes from 0.979 V to 0.913 V at ss_3v0_125 and from 0.934 V to
0.740 V at ff_3v6_m40, against VCMI = 1.0 V. The PHI2 value goes from 1.537 V to 1.572 V (VOCM
1.5 V) and from 1.847 V to 1.977 V (VOCM 1.8 V). At tt_3v3_27 it goes from 0.957 V to 0.844 V in
PHI1 and from 1.679 V to 1.755 V in PHI2. The row is on the pending list.

A scratch copy of the deck that also saved the control node and the CMFB plates ran 4 cycles at
ff_3v6_m40. The control node stayed at 1.047 V in both phases (VBN 1.068 V), and each refresh pair
reached its level, VCMI - VBN = -0.068 V and VOCM - VBN = 0.732 V. The second pair, though, moved
away from its level in every PHI1 that it spent on duty, from -0.068 V to -0.113 V in the first,
from -0.109 V to -0.164 V in the second and from -0.143 V to -0.201 V in the third, and sharing in
PHI2 gave back only about a fifth of the distance. The first pair moved the other way in PHI2.
Each pair thus loses about 50 mV of its voltage as it goes on duty across the outputs' step
between VOCM and VCMI, and the output common mode follows the pair's voltage, since the control
node does not move. The junctions on the pair's plates, or the order in which its two plate
switches close, are the likely path. No run has tested either.

Failures and fixes
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - The output common mode of 20 gain-16 cycles moves 65.7 mV from its first value at
       ss_3v0_125 and 194.8 mV at ff_3v6_m40, against at most 10 mV. It ends 87 mV and 260 mV
       below VCMI in PHI1, where the NMOS output stack is short of room (design review, R17).
     - Each sense pair loses about 50 mV of its voltage as it goes on duty across the outputs'
       step between VOCM and VCMI (diagnostic run above), and its refresh pair gives back a fifth
       of the distance a cycle, so the common mode settles to a steady offset. The path of that
       charge is not isolated.
     - Not fixed in this part, since the CMFB cell is not the benches' to change. The row is on
       the pending list.
   * - az_loop found no operating point at ss_3v0_m40
     - Newton started the outputs and OTA inputs far from VCMI, where the unity-gain loop holds
       them.
     - The deck sets its starting point at VCMI on the outputs, the top plates and the OTA inputs.
   * - With 1 Gohm ties from the first pair's plates to VOCM and VBN, cm_loop found no operating
       point in the first release's PHI1 at ss_3v0_125, which it had found before
     - The ties added new positions to the matrix, and the first release's operating point
       seems to converge only along its old path. A tie of 1 Tohm failed the same way, and so did the
       output-side ties alone.
     - The ties lie across the pair's plate switches, to the outputs and the control node, which
       adds no position, and open outside the gain-16 PHI1. The first release's figures came back
       to the printed digits.
   * - A starting point for every state of cm_loop, the outputs at the state's target, broke
       the first release's PHI1 at ss_3v0_125
     - The first release's states converge only from their own start.
     - cm_loop has no starting point, so sample_g16 at ss_3v0_m40 has no operating point either.
       A starting point on the outputs alone broke ss_3v0_125 the same way.
   * - cm_loop stops at ss_3v0_m40 in the first release's PHI1 state. On revision 186c27f, before
       these benches, it found an operating point with the outputs 0.97 V below VOCM. With the
       changed held network it finds none.
     - A false operating point, and then none, cause not found. The release 1.0 whole run gave 75.9 deg there, and
       no revision between was run at that corner in this part.
     - Not fixed. cm_phase_margin has no figure at ss_3v0_m40.

Gain-16 integration
-------------------

This section covers what was met while the parts of the gain-16 work came together on one
branch. Unless a line names another run, the figures come from ``signoff sim`` on the extracted
core with the other blocks schematic.

Simulation cost
~~~~~~~~~~~~~~~

The same settle_g4 deck at tt_3v3_27 took 54 s on revision 8cb04ae, release 1.0, and 104 s on
revision 60acaf4, with the gain-16 parts in place and RANGE16 held low. ngspice's ``rusage`` on
both decks, run one after the other on a quiet machine, gave the table below. The time goes into
loading the devices at each Newton iteration, not into more steps.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Accepted steps
     - Newton iterations
     - Circuit equations
     - Load time
     - Load time an iteration
   * - Release 1.0
     - 5336
     - 22,466
     - 3669
     - 44.6 s
     - 1.98 ms
   * - Gain 16
     - 6009
     - 26,367
     - 5492
     - 97.4 s
     - 3.70 ms
   * - Gain 16, six new level shifters replaced by sources
     - 5849
     - 25,684
     -
     - 76.2 s
     - 2.97 ms

The six new level shifters, 24 transistors each, take 0.73 ms of the 1.72 ms added an iteration.
Most of the rest is pga_ctrl, which went from 10 kit cells with about 70 transistors to 31 cells
with about 216, among them the two flip-flops, the six delay gates of the late phase copies and the
twelve output buffers. Every transient bench of the whole PGA pays this, at every range.

Failures met
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - After the array, the loop benches and the model were brought together, every run of
       cm_loop and az_loop stopped with "device already exists" on the common-mode servo
     - Both branches had changed the held network around the servo, and the merge kept the
       servo twice.
     - The second copy was removed. Both benches then ran at the four corners.
   * - cm_loop found a false operating point in the first release's PHI1 at ss_3v0_m40, with the
       outputs 0.97 V below VOCM, so the locked cm_phase_margin row had no figure there
     - The CMFB pairs and the noise-hold capacitor leave plates that only junctions tie down
       while their switches are open, and Newton settled on the wrong solution.
     - cm_loop puts 1 Tohm from every node to ground (``.options rshunt=1e12``). At
       ss_3v0_m40 the PHI1 margin is then 69.7 deg at 78.1 MHz, and at ss_3v0_125 67.4 deg,
       where the same deck without the shunts gave 70.8 deg before the CMFB plate switches were
       made smaller. ``signoff sim signoff/lipfold.toml cm_loop az_loop`` at the four corners on
       revision 7da2718 gave cm_phase_margin 67.4 to 75.7 deg and az_phase_margin 91.0 to
       93.7 deg.
   * - The planted fault with the first CMFB pair's sense capacitors ten times wide no longer
       moved pz_n_real_g1 past 2.0 at tt_3v3_27 (1.934)
     - The pair now sits behind its plate switches, about 6 kohm at ss, which hide most of the
       wide capacitors from the outputs at the crossover.
     - None needed for the fault to stand. With the patch on a copy of revision 7da2718,
       pole_zero gave 2.016 at ff_3v6_m40, so the fault is still caught, by 0.8%.

Change from release 1.0
~~~~~~~~~~~~~~~~~~~~~~~

The rows of gains 1 and 4 ran again at every corner on the sixteen-unit array in the whole run of
``.ci/run`` on revision 7441236. Release 1.0's figures are those of its whole run on
revision 25f1813. Both are on the extracted core with the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Row
     - Release 1.0
     - This release
   * - settle_g1
     - 90.94 (tt_3v3_27), 93.44 (ss_3v0_125), 80.15 (ss_3v0_m40) and 71.01 ns (ff_3v6_m40)
     - 94.0 ns (tt_3v3_27), 94.9 ns (ss_3v0_125), 82.2 ns (ss_3v0_m40), 73.9 ns (ff_3v6_m40)
   * - settle_g4
     - 75.43 (tt_3v3_27), 110.27 (ss_3v0_125), 67.36 (ss_3v0_m40) and 54.13 ns (ff_3v6_m40)
     - 75.7 ns (tt_3v3_27), 111.8 ns (ss_3v0_125), 69.4 ns (ss_3v0_m40), 54.6 ns (ff_3v6_m40)
   * - gain_error_g4, 40 samples at tt_3v3_27
     - +0.0016% mean, 3 sigma -0.069 to +0.072%
     - 0.0035% mean, 3 sigma -0.0839 to 0.0910%
   * - typ, tt_3v3_27
     - residual 0.004 LSB, gains 1.00000 and 3.99998
     - residual 0.0036 LSB, gains 1.00000 and 3.99998
   * - convert_residual
     - 0.003 LSB at tt_3v3_27, 0.012 LSB at ff_3v6_m40
     - 0.0025 LSB (tt_3v3_27), 0.0041 LSB (ss_3v0_125), 0.0067 LSB (ss_3v0_m40), 0.0102 LSB (ff_3v6_m40)
   * - convert_gain_g1, convert_gain_g4
     - 1.00000 and 3.99998 at tt_3v3_27, at worst 0.99999 (ss_3v0_m40) and 3.99991 (ff_3v6_m40)
     - 1.00000 (tt_3v3_27), 1.00000 (ss_3v0_125), 0.99999 (ss_3v0_m40), 1.00000 (ff_3v6_m40), and 3.99998 (tt_3v3_27), 4.00000 (ss_3v0_125), 3.99996 (ss_3v0_m40), 3.99991 (ff_3v6_m40)

The gain-16 rows of the same run: gain_error_g16 -0.0140% mean, 3 sigma -0.1767 to 0.1488%, offset_g16 -0.066 mV mean, sigma 0.466 mV, 3 sigma -1.463 to 1.330 mV,
convert_gain_g16 15.9996 (tt_3v3_27), 16.0001 (ss_3v0_125), 15.9992 (ss_3v0_m40), 15.9985 (ff_3v6_m40) and convert_residual_g16 0.0022 LSB (tt_3v3_27), 0.0058 LSB (ss_3v0_125), 0.0001 LSB (ss_3v0_m40), 0.0106 LSB (ff_3v6_m40).

