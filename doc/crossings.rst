Crossing corners
================

The configuration's four corners pair slow transistors with slow passives at 3.0 V and fast
transistors with fast passives at 3.6 V and -40 C. This page gives the shortest bench of each block
at three crossings of the specification's ranges, which CI does not run. Every figure here comes
from the extracted netlist of the drawn core with the other blocks at the schematic level, except
headroom, which runs on the schematic cells of the core.

The corners
-----------

``benches/crossings.toml`` includes the configuration ``signoff/lipfold.toml`` and adds three
corners. VDDD follows VDDA to the low or high end of its range, as in the configuration's corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - VDDA, VDDD
     - Temperature
     - Passives (res, cap, hbt)
     - Why
   * - ff_3v0_125
     - ff
     - 3.0 V, 1.08 V
     - 125 C
     - bcs
     - fast and hot at low supply, with the passives of the configuration's fast corner
   * - ss_bcs_3v0_125
     - ss
     - 3.0 V, 1.08 V
     - 125 C
     - bcs
     - least gm and least room, and the low rppd shrinks the set-point margin of the sinks
   * - ff_wcs_3v0_125
     - ff
     - 3.0 V, 1.08 V
     - 125 C
     - wcs
     - the fast transistors' least gm against the largest MIM load, so settling is slowest

Slow transistors at -40 C and 3.0 V are already the configuration's corner ss_3v0_m40, which CI
runs, so it is not repeated here.

For the two passive crossings a scouting run chose the supply and temperature. It ran headroom,
open_loop, pole_zero and settle_g4 on the schematic of revision fdf26d7, before the OTA tail went
to 400 uA and before the NMOS set point was mended, at 3.0 and 3.6 V and at -40 and 125 C, from a
scratch configuration that added ss with bcs at 3.6 V and ff with wcs at 3.0 V to these corners,
with ``--at temp=-40,125``. The two figures that set the choice are below. For ss with bcs both are
worst at 3.0 V and 125 C. For ff with wcs the slowest settling is at 3.0 V and 125 C, while the
least headroom, at 3.0 V and -40 C, stays far from its limit, so settling chose the temperature.

.. list-table::
   :header-rows: 1

   * - Point
     - settle_g4, ss with bcs
     - headroom, ss with bcs
     - settle_g4, ff with wcs
     - headroom, ff with wcs
   * - 3.0 V, -40 C
     - 92.75 ns
     - 0.148 V
     - 105.96 ns
     - 0.165 V
   * - 3.0 V, 125 C
     - 128.52 ns
     - 0.084 V
     - 145.45 ns
     - 0.202 V
   * - 3.6 V, -40 C
     - 91.22 ns
     - 0.153 V
     - 105.25 ns
     - 0.169 V
   * - 3.6 V, 125 C
     - 127.84 ns
     - 0.094 V
     - 144.98 ns
     - 0.212 V

Running it
----------

You run every bench at the three crossing corners with one command.

.. code-block:: sh

   make crossings

It runs the command below, on two cores unless you set ``CROSSINGS_JOBS``.

.. code-block:: sh

   signoff sim benches/crossings.toml open_loop headroom pole_zero loop_g1 boost_loops cm_loop \
       settle_g1 settle_g4 convert --corner ff_3v0_125,ss_bcs_3v0_125,ff_wcs_3v0_125 \
       --samples 0 -j 2 --out build/crossings

The benches are open_loop (the drawn ota_core and bias_gen) and headroom (ota_main, the boosters
and bias_gen, schematic), pole_zero, loop_g1 and
boost_loops (booster placement and stability), cm_loop (cmfb_sc), settle_g1 and settle_g4 (the
whole PGA with sc_array), and convert (level_shift, pga_ctrl and the switch lines, both ranges).
``--samples 0`` leaves out the mismatch row, which the configuration holds at tt_3v3_27 only. The
command prints every figure and a verdict for each row, and it exits with an error while any row
misses. ``build/crossings/spec/table.md`` and ``values.csv`` keep the rows, and each run's deck
and log are beside them.

You get the configuration's corners and the crossings in one run with ``make crossings
CROSSINGS_CORNERS=tt_3v3_27,ss_3v0_125,ss_3v0_m40,ff_3v6_m40,ff_3v0_125,ss_bcs_3v0_125,ff_wcs_3v0_125
CROSSINGS_OUT=build/crossings_all CROSSINGS_JOBS=8``, which took 10.2 minutes of wall time on
8 cores with the extracted core. After a circuit change you rerun it and copy the figures from ``values.csv`` into the
table below.

What was not run
----------------

The typ, gain_error, power, startup and startup_tied benches were not run here, since their rows
hold at tt_3v3_27 only or take ten minutes a corner. No mismatch sample or noise estimate was
run at these corners.

Results
-------

These figures come from the seven-corner command above on revision 41fb1e1, whose circuits,
benches and configuration are those of this revision. Each is the figure that binds the row, from
the extracted core, and every row is met at every corner. signoff's own table calls them
schematic, because each bench also holds undrawn blocks. settle_g4_fast is a stretch row and gates
nothing. The first four columns are the configuration's corners, which CI also runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_3v3_27
     - ss_3v0_125
     - ss_3v0_m40
     - ff_3v6_m40
     - ff_3v0_125
     - ss_bcs_3v0_125
     - ff_wcs_3v0_125
   * - settle_g4
     - at most 250 ns
     - 75.73
     - 110.51
     - 67.79
     - 54.60
     - 87.91
     - 91.54
     - 105.72
   * - settle_g4_fast
     - at most 125 ns (stretch)
     - 75.73
     - 110.51
     - 67.79
     - 54.60
     - 87.91
     - 91.54
     - 105.72
   * - settle_g1
     - at most 250 ns
     - 90.67
     - 93.02
     - 79.88
     - 70.63
     - 90.48
     - 90.53
     - 94.14
   * - dc_gain
     - at least 84 dB
     - 122.09
     - 118.11
     - 123.87
     - 123.35
     - 116.98
     - 116.89
     - 118.71
   * - headroom
     - at least 0.1 V
     - 0.1602
     - 0.1733
     - 0.1148
     - 0.1327
     - 0.1248
     - 0.1179
     - 0.1793
   * - phase_margin_g1
     - at least 60 deg
     - 90.79
     - 94.17
     - 94.57
     - 88.66
     - 89.87
     - 92.04
     - 91.56
   * - boost_n_phase_margin
     - at least 45 deg
     - 49.06
     - 51.34
     - 51.12
     - 46.91
     - 47.95
     - 48.83
     - 50.37
   * - boost_p_phase_margin
     - at least 45 deg
     - 51.97
     - 55.10
     - 51.44
     - 49.02
     - 53.28
     - 54.03
     - 54.35
   * - cm_phase_margin
     - at least 45 deg
     - 77.30
     - 76.40
     - 75.97
     - 78.34
     - 77.90
     - 77.91
     - 76.27
   * - pz_n_damping
     - 0.6 to 0.9
     - 0.7444
     - 0.7811
     - 0.7524
     - 0.7223
     - 0.7638
     - 0.7802
     - 0.7654
   * - pz_n_real_g1
     - 1.2 to 2.0
     - 1.8831
     - 1.8300
     - 1.8921
     - 1.8740
     - 1.8021
     - 1.7581
     - 1.8821
   * - pz_n_zero_g1
     - 1.5 to 2.5
     - 1.8153
     - 1.5973
     - 1.7723
     - 1.9155
     - 1.6627
     - 1.5490
     - 1.7171
   * - pz_n_real_g4
     - at least 3
     - 8.3201
     - 8.6469
     - 8.8296
     - 7.9132
     - 7.8034
     - 7.9147
     - 8.5273
   * - pz_p_damping
     - 0.6 to 0.9
     - 0.6850
     - 0.7710
     - 0.6444
     - 0.6229
     - 0.7636
     - 0.7911
     - 0.7449
   * - pz_p_real_g1
     - 1.2 to 2.0
     - 1.7717
     - 1.8158
     - 1.6805
     - 1.7015
     - 1.8445
     - 1.8230
     - 1.8423
   * - pz_p_zero_g1
     - 1.5 to 2.5
     - 2.0152
     - 1.6022
     - 2.1678
     - 2.3772
     - 1.6762
     - 1.5346
     - 1.7518
   * - pz_p_real_g4
     - at least 3
     - 7.8280
     - 8.5798
     - 7.8423
     - 7.1846
     - 7.9870
     - 8.2069
     - 8.3467
   * - convert_residual
     - at most 0.5 LSB
     - 0.0031
     - 0.0044
     - 0.0071
     - 0.0117
     - 0.0018
     - 0.0053
     - 0.0015
   * - convert_gain_g1
     - 0.99 to 1.01
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
   * - convert_gain_g4
     - 3.96 to 4.04
     - 3.9993
     - 3.9994
     - 3.9993
     - 3.9991
     - 3.9992
     - 3.9992
     - 3.9994
   * - switch_excursion
     - at most 0.1 V
     - 0.0513
     - 0.0464
     - 0.0480
     - 0.0553
     - 0.0442
     - 0.0464
     - 0.0442

The sink headroom with slow transistors and fast passives
---------------------------------------------------------

The first run of ``make crossings``, on revision 900dbdf, missed the headroom row at
ss_bcs_3v0_125 with 0.084 V, on the CMFB part of the OTA sinks, and met it at ff_3v0_125 by
2 mV. The sinks take their VDS from the NMOS set point in bias_gen. It was the drain of a triode
replica of twice the unit width, about 0.14 V, plus the drop of 10 uA across 87 um of rppd, so the
resistor carried four fifths of the set point. At 125 C and 3.0 V the set point was 0.663 V with
wcs passives and 0.569 V with bcs passives, against a sink VDSAT of 0.48 V with ss transistors.
The lowest output at 3.0 V, 0.95 V, leaves about 0.23 V above the VDSATs of the sink and the NMOS
cascode together, and the resistor corner moved about 0.094 V of it between the two. A longer
resistor alone left the cascode 0.017 V above its VDSAT at ss_3v0_125.

The replica is now 9 unit fingers at 8 unit currents, which puts its drain near three quarters of
the sink VDSAT, and a 23.5 um rppd adds the rest. The resistor corner now moves the set point by
0.052 V. At ss_bcs_3v0_125 the sinks keep 0.118 V, and at ss_3v0_125 the cascode keeps 0.060 V
where it had 0.048 V. These node figures come from a probe deck that prints VDS - VDSAT of the
sinks and cascodes on the open_loop network, run with ``signoff sim`` on the schematic and not
kept in the project. The NMOS booster lost 1.7 degrees of margin at ff_3v6_m40 with the new set
point, so its placement capacitor went from 0.15 to 0.16 pF, and pole_zero placed the pair again.
The design notes keep the change with the other failures.

Close calls
-----------

boost_n_phase_margin is lowest at ff_3v6_m40 with 46.9 degrees against 45. pz_p_zero_g1 is lowest
at ss_bcs_3v0_125 with 1.53 against 1.5, and pz_n_zero_g1 at 1.55 there. pz_p_damping is lowest
at ff_3v6_m40 with 0.62 against 0.6. settle_g4 is slowest at ss_3v0_125 (110.5 ns), and
ff_wcs_3v0_125 follows with 105.7 ns. The least headroom is 0.115 V, at ss_3v0_m40, where it was
0.149 V before the NMOS booster's cascode branch went from 20 to 30 uA. Of the changes since the
previous table, that is the only one the headroom bench, on the schematic cells, can see.
