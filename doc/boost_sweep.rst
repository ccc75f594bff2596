Booster bias sweep
==================

This sweep shows how each booster's bias moves the placement of its pole pair and zero, and what
that does to gain-4 settling. It runs outside the whole run and outside CI. Every figure here comes
from the extracted netlist of the drawn core, with the other blocks at the schematic level, from
``make boost-sweep`` at ss_3v0_125 and at ff_3v6_m40 on revision 73761e0.

How it scales a booster
-----------------------

The sweep patches the extracted netlist of ota_core that signoff writes for the bench, rather
than the schematic core with the extracted wiring added as capacitors. The patch changes only the
swept devices and keeps every wiring capacitor of the extraction, so the sweep follows the layout
when the core is drawn or routed again, and it holds no wiring value of its own.

Magic's extraction is flat, with one device for each finger, and it names a booster's inner net by
the instance and the cell's net, for example ``xbnp_tail`` for the tail node of booster ``xbnp``.
The sweep reads the core's schematic and the booster's to learn each swept device's nets, length
and total width in every instance, and finds the fingers in the extraction with the same model,
gate, bulk, length and channel nets. If the fingers it finds do not add up to the schematic's
width in every instance, the run stops before any simulation, so a renamed net cannot leave part
of a booster unscaled. A netlist that holds the schematic core stops it too.

The sweep scales one booster type at a time, both of its instances, with the other type at
nominal. The tail and both folded current sources of the swept booster get the same scale on the
width of every finger, with the finger count kept. The tail and the folded branches thus keep
their ratio of currents at any scale, and the NMOS booster, whose sinks have five fingers against
its tail's four, runs at every scale. The junction areas of each finger scale with its width, and so do its
junction perimeters, less their two ends across the diffusion. At half scale the fingers are half
as wide as the unit finger that bias_gen mirrors from, so the narrow-width effect moves their
current somewhat off the exact ratio. The tail column of the tables gives the nominal 40 uA times
the scale, and the sweep does not measure the current.

For every point the bench runs the four .ac decks of pole_zero and fits the pair with pole_zero's
own code, then runs the settle_g4 deck and reads it in the same way as that bench. The nominal
point goes through the same patch at a scale of one, which leaves every value as it was.

Running it
----------

You start it for one corner with ``make boost-sweep CORNER=ss_3v0_125``. The target draws the core
if it must, then runs ``signoff sim benches/boost_sweep.toml boost_sweep --corner ss_3v0_125 -j 1
--out build/boost_sweep/ss_3v0_125/sweep``. The configuration includes the project's own and adds
only this bench, so nothing else runs. The bench runs two points at once, each one simulation at a
time, at five scales of each booster (0.5, 0.71, 1, 1.41 and 2), with the nominal point shared. The
target then runs the pole_zero bench alone with ``signoff sim signoff/lipfold.toml pole_zero
--corner ss_3v0_125 -j 1 --out build/boost_sweep/ss_3v0_125/pole_zero``, in a folder of its own,
and ``python3 benches/boost_sweep.py compare`` sets pole_zero's rows beside the sweep's nominal
point. The target fails when any of them differs by more than 5%, and when a point, a figure or
a file is missing. It prints the table and the comparison and keeps them in
``build/boost_sweep/ss_3v0_125/boost_sweep.txt``. In a clean clone with an empty HOME, the two corners took 12 minutes 47 seconds on two cores, drawing the core first.

A corner that the configuration does not hold stops the target before any simulation, with
signoff's own message. ``make boost-sweep CORNER=nokit_3v3_27`` gave the line below and exit
code 2.

.. code-block:: text

   SIGNOFF ERROR: there is no corner nokit_3v3_27; there are tt_3v3_27, ss_3v0_125, ss_3v0_m40, ff_3v6_m40

Results
-------

The table at ss_3v0_125 came from ``make boost-sweep CORNER=ss_3v0_125`` on revision 73761e0, on
the extracted core.

.. code-block:: text

   Booster bias sweep at ss_3v0_125, extracted core

   booster  scale  tail  crossover  damping    real    zero      error  settling
                   (uA)      (MHz)             (fc)    (fc)        (%)      (ns)
   boost_n   0.50  20.0      62.03   1.0823  1.9007  0.8435   +0.00462     89.17
   boost_n   0.71  28.4      62.18   0.9133  1.8487  1.1641   +0.00066    102.72
   boost_n   1.00  40.0      61.64   0.7809  1.8200  1.5886   -0.00266    110.27
   boost_n   1.41  56.4      60.83   0.6767  1.7947  2.1169   -0.00472    114.08
   boost_n   2.00  80.0      60.07   0.5999  1.7496  2.6402   -0.00604    116.21
   boost_p   0.50  20.0      61.58   1.0398  1.8606  0.8767   -0.00267    110.32
   boost_p   0.71  28.4      61.61   0.8875  1.8345  1.2030   -0.00267    110.31
   boost_p   1.00  40.0      61.64   0.7712  1.8088  1.5951   -0.00266    110.27
   boost_p   1.41  56.4      61.66   0.6759  1.7808  2.0810   -0.00264    110.23
   boost_p   2.00  80.0      61.67   0.5964  1.7455  2.6724   -0.00261    110.20

   fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.
   tail is the nominal 40 uA times the width scale, not a measured current, and error is the
   gain-4 step error 125 ns after PHI2 rises, in % of the final value.

The table at ff_3v6_m40 came from ``make boost-sweep CORNER=ff_3v6_m40`` on revision 73761e0, on
the extracted core.

.. code-block:: text

   Booster bias sweep at ff_3v6_m40, extracted core

   booster  scale  tail  crossover  damping    real    zero      error  settling
                   (uA)      (MHz)             (fc)    (fc)        (%)      (ns)
   boost_n   0.50  20.0      92.64   0.9596  1.9522  1.1062   +0.00057     79.47
   boost_n   0.71  28.4      92.15   0.8343  1.9026  1.4375   +0.00038     70.60
   boost_n   1.00  40.0      91.12   0.7222  1.8675  1.9088   +0.00023     54.13
   boost_n   1.41  56.4      90.00   0.6267  1.8293  2.5259   +0.00010     61.24
   boost_n   2.00  80.0      89.04   0.5425  1.7554  3.2985   +0.00001     64.26
   boost_p   0.50  20.0      91.09   0.8032  1.7068  1.3622   +0.00024     54.25
   boost_p   0.71  28.4      91.11   0.7065  1.7088  1.8065   +0.00024     54.20
   boost_p   1.00  40.0      91.12   0.6232  1.6987  2.3711   +0.00023     54.13
   boost_p   1.41  56.4      91.13   0.5504  1.6815  3.1075   +0.00024     54.01
   boost_p   2.00  80.0      91.14   0.4861  1.6530  4.0677   +0.00022     53.94

   fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.
   tail is the nominal 40 uA times the width scale, not a measured current, and error is the
   gain-4 step error 125 ns after PHI2 rises, in % of the final value.

The nominal point against the pole_zero bench of the same target run, both on the extracted core,
is below. The two agree to the four decimals that pole_zero prints. The -0.01% that the comparison
gives for pz_n_damping at ff_3v6_m40 is that rounding.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_3v0_125, pole_zero
     - ss_3v0_125, sweep
     - ff_3v6_m40, pole_zero
     - ff_3v6_m40, sweep
   * - pz_n_damping
     - 0.7809
     - 0.7809
     - 0.7222
     - 0.7222
   * - pz_n_real_g1
     - 1.8200
     - 1.8200
     - 1.8675
     - 1.8675
   * - pz_n_zero_g1
     - 1.5886
     - 1.5886
     - 1.9088
     - 1.9088
   * - pz_p_damping
     - 0.7712
     - 0.7712
     - 0.6232
     - 0.6232
   * - pz_p_real_g1
     - 1.8088
     - 1.8088
     - 1.6987
     - 1.6987
   * - pz_p_zero_g1
     - 1.5951
     - 1.5951
     - 2.3711
     - 2.3711

What it shows
-------------

The bias moves the zero and the damping, and hardly moves the pair's real part. From half to
twice nominal, the NMOS booster's zero goes from 0.84 to 2.64 crossovers at ss_3v0_125 and from
1.11 to 3.30 at ff_3v6_m40, and its damping from 1.08 to 0.60 and from 0.96 to 0.54, while the
real part stays between 1.75 and 1.96. The real part is half the folding-node pole, which the
cascode and the placement capacitor set, so the booster's current hardly enters it.

The windows of the specification's placement rows hold at both corners only at the nominal bias
of the five points. At 0.71 of nominal the NMOS zero falls below the 1.5 of pz_n_zero_g1 at both
corners (1.16 at ss_3v0_125 and 1.44 at ff_3v6_m40), its damping at ss_3v0_125 rises to 0.91,
above 0.9, and the PMOS zero falls to 1.20 at ss_3v0_125. At 1.41 of nominal the PMOS damping falls
to 0.55 at ff_3v6_m40, below 0.6, its zero rises to 3.11 there, and the NMOS zero to 2.53, both
above 2.5.

The PMOS booster's bias moves gain-4 settling by under 0.2 ns at either corner. The NMOS booster's
bias moves it by tens of nanoseconds. A lower bias speeds the step at ss_3v0_125 and slows it at
ff_3v6_m40, and a higher one slows it at both. At ss_3v0_125 half the nominal bias settles in
89.17 ns against 110.27 ns, with the zero below the pair and the doublet's tail on the other side
of the final value. At ff_3v6_m40 the same bias takes 79.47 ns against 54.13 ns, and the nominal
bias is the fastest point of the sweep there. The nominal bias
keeps both corners within the 125 ns of settle_g4_fast and every placement row within its window,
so it stays.

.. figure:: boost_sweep.png

   Gain-4 settling time against the swept booster's pair real part over the gain-1 crossover,
   drawn by ``make boost-sweep-plot`` from the two tables above, which came from ``make
   boost-sweep`` at ss_3v0_125 and ff_3v6_m40 on revision 73761e0 (extracted core). The rings
   mark the nominal bias.
