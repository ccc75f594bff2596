Booster bias sweep
==================

This sweep shows how each booster's bias moves the placement of its pole pair and zero, and what
that does to gain-4 settling. It runs outside the whole run and outside CI. Every figure here is
from the schematic with estimated wire loads, on revision 91233cd, before the core was drawn.

The sweep scales the booster cells inside the core's schematic, so it cannot run on the drawn
core's extraction, and ``make boost-sweep`` runs it with ``--schematic``. Since the drawing, the
placement capacitors are sized for the drawn wiring, which the schematic lacks, and the NMOS
booster's cascode branch carries 30 uA instead of 20 uA. A sweep on the schematic of this revision
would therefore show a misplaced pair, and it was not rerun. The sweep also refuses the NMOS
booster as it stands, because its sinks now have five fingers against the tail's four, and most
scales give no whole number of fingers for both. The tables below keep the trends of
bias against placement and settling at the sizes before the drawing. The drawn core's placement
at every corner is in the pole_zero figures of the README and of the crossings page.

Running it
----------

You start it for one corner with ``make boost-sweep CORNER=ss_3v0_125``. The target runs
``signoff sim benches/boost_sweep.toml boost_sweep --corner ss_3v0_125 -j 1 --schematic --out
build/boost_sweep/ss_3v0_125`` and then prints the table, which the run folder also keeps as
``boost_sweep.txt`` and ``boost_sweep.csv``. The configuration includes the project's own and adds
only this bench, so nothing else runs. One corner takes about nine minutes on two cores.

The sweep scales one booster at a time from half to twice its nominal tail current of 40 uA, in
seven steps, with the other booster at nominal. The tail and both folded current sources of the
swept booster get the same scale on their finger count, with the finger width kept. Each finger
thus keeps the current density that bias_gen mirrors to, and each folded branch keeps half the
tail current. A tail scaled alone would leave the folded cascode branch without current above
about 1.9 times nominal. The product cells stay as they are, because every point runs on a patched
copy of the netlist in its own folder.

For every point the bench runs the four .ac decks of pole_zero and fits the pair in the same way,
then runs the settle_g4 deck and reads it in the same way. It runs two points at once, each one
simulation at a time. The tables give the swept booster's damping, its pair's real part and its
first zero, both over the gain-1 loop crossover of that point. Next to them stand the gain-4 step
error 125 ns after PHI2 rises and the settling time to 0.012%.

Results
-------

The table at ss_3v0_125 came from ``make boost-sweep CORNER=ss_3v0_125``.

.. code-block:: text

   Booster bias sweep at ss_3v0_125, schematic

   booster  scale  tail  crossover  damping    real    zero      error  settling
                   (uA)      (MHz)             (fc)    (fc)        (%)      (ns)
   boost_n   0.50    20      61.47   1.0777  1.7577  0.7867   +0.00626     75.33
   boost_n   0.75    30      61.78   0.8592  1.7015  1.2248   +0.00138     99.88
   boost_n   1.00    40      61.36   0.7490  1.6832  1.6224   -0.00194    108.60
   boost_n   1.25    50      60.84   0.6791  1.6727  1.9898   -0.00366    112.12
   boost_n   1.50    60      60.36   0.6291  1.6657  2.3396   -0.00471    114.02
   boost_n   1.75    70      59.95   0.5868  1.6517  2.7112   -0.00540    115.20
   boost_n   2.00    80      59.62   0.5571  1.6421  3.0196   -0.00592    116.05
   boost_p   0.50    20      61.22   0.9625  1.6944  0.9608   -0.00194    108.59
   boost_p   0.75    30      61.31   0.8236  1.6875  1.3356   -0.00195    108.61
   boost_p   1.00    40      61.36   0.7450  1.6853  1.6597   -0.00194    108.60
   boost_p   1.25    50      61.39   0.6917  1.6792  1.9471   -0.00194    108.58
   boost_p   1.50    60      61.41   0.6528  1.6762  2.2120   -0.00192    108.55
   boost_p   1.75    70      61.43   0.6218  1.6681  2.4540   -0.00191    108.52
   boost_p   2.00    80      61.44   0.5972  1.6629  2.6801   -0.00190    108.48

   fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.
   tail is the nominal 40 uA times the scale, and error is the gain-4 step error 125 ns after PHI2
   rises, in % of the final value.

The table at tt_3v3_27 came from ``make boost-sweep CORNER=tt_3v3_27``.

.. code-block:: text

   Booster bias sweep at tt_3v3_27, schematic

   booster  scale  tail  crossover  damping    real    zero      error  settling
                   (uA)      (MHz)             (fc)    (fc)        (%)      (ns)
   boost_n   0.50    20      75.89   1.0049  1.8291  0.9450   +0.00336    103.45
   boost_n   0.75    30      75.64   0.8241  1.7842  1.3965   +0.00158     86.23
   boost_n   1.00    40      74.93   0.7149  1.7604  1.8741   +0.00079     71.88
   boost_n   1.25    50      74.29   0.6485  1.7470  2.2985   +0.00035     78.71
   boost_n   1.50    60      73.76   0.6004  1.7360  2.7062   +0.00007     81.87
   boost_n   1.75    70      73.34   0.5638  1.7221  3.0839   -0.00013     83.70
   boost_n   2.00    80      73.00   0.5347  1.7081  3.4417   -0.00031     84.96
   boost_p   0.50    20      74.79   0.8852  1.6981  1.1531   +0.00079     71.90
   boost_p   0.75    30      74.88   0.7627  1.6909  1.5859   +0.00079     71.91
   boost_p   1.00    40      74.93   0.6911  1.6908  1.9747   +0.00079     71.88
   boost_p   1.25    50      74.96   0.6419  1.6864  2.3268   +0.00078     71.84
   boost_p   1.50    60      74.98   0.6058  1.6853  2.6570   +0.00078     71.79
   boost_p   1.75    70      74.99   0.5766  1.6784  2.9658   +0.00078     71.74
   boost_p   2.00    80      75.00   0.5533  1.6746  3.2600   +0.00078     71.69

   fc is the gain-1 loop crossover, and real and zero are the swept booster's pair and first zero.
   tail is the nominal 40 uA times the scale, and error is the gain-4 step error 125 ns after PHI2
   rises, in % of the final value.

The nominal point runs on the netlist as signoff writes it, and it gives the same figures as the
pole_zero and settle_g4 benches of ``signoff sim signoff/lipfold.toml pole_zero settle_g4`` at
revision 92865c3, the revision the sweep ran on.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_3v0_125, benches
     - ss_3v0_125, sweep
     - tt_3v3_27, benches
     - tt_3v3_27, sweep
   * - Gain-1 crossover (MHz)
     - 61.36
     - 61.36
     - 74.93
     - 74.93
   * - NMOS pair damping, real, zero
     - 0.7490, 1.6832, 1.6224
     - 0.7490, 1.6832, 1.6224
     - 0.7149, 1.7604, 1.8741
     - 0.7149, 1.7604, 1.8741
   * - PMOS pair damping, real, zero
     - 0.7450, 1.6853, 1.6597
     - 0.7450, 1.6853, 1.6597
     - 0.6911, 1.6908, 1.9747
     - 0.6911, 1.6908, 1.9747
   * - Gain-4 settling (ns)
     - 108.60
     - 108.60
     - 71.88
     - 71.88

What it shows
-------------

The bias moves the zero and the damping, and hardly moves the pair's real part. From half to
twice nominal, the NMOS booster's zero goes from 0.79 to 3.02 crossovers at ss_3v0_125 and its
damping from 1.08 to 0.56, while the real part stays between 1.64 and 1.76. The real part is half
the folding-node pole, which the cascode and the MIM placement capacitors set, so the booster's
current hardly enters it.

The PMOS booster's bias moves gain-4 settling by less than 0.2 ns at either corner. The NMOS
booster's bias moves it by tens of nanoseconds, because the settling time is where the slow tail
of the doublet leaves the 0.012% band, and the step error 125 ns after PHI2 is only about 0.002%
at the nominal point. A lower bias puts the zero below the pair and the tail on the other side of
the final value. At ss_3v0_125 half the nominal bias settles in 75.33 ns against 108.60 ns, but
the same bias takes 103.45 ns at tt_3v3_27, where the nominal bias is the fastest point. The
nominal bias keeps every corner within 125 ns and the zero between 1.62 and 2.01 crossovers, so
it stays.

.. figure:: boost_sweep.png

   Gain-4 settling time against the swept booster's pair real part over the gain-1 crossover,
   drawn by ``make boost-sweep-plot`` from the two tables above, which came from ``make
   boost-sweep`` at ss_3v0_125 and tt_3v3_27 (schematic). The rings mark the nominal bias.
