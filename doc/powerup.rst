Photodiode settling and the mirror at corners
=============================================

The photodiode node (PD) carries the junction capacitance of the diode, 10.5 pF, and the gates of both mirror
stacks. Its only source of charge is the difference between the photocurrent and the current of the input diode
M1, so it settles slowly at low light. M2 copies M1, and its current is what the integrator sees. After power-up,
or after any change of light, the counts are therefore wrong until PD has settled. The column logic marks frames
that start within ``SETTLE_CYCLES`` cycles of its reset as unsettled (``settled`` low), and you should reset the
logic after every change of light.

Power-up bench
--------------

``benches/blocks/powerup.sp`` runs the integrator alone with the photodiode as a DC current and 10.5 pF, V_int held
at 0.75 V by an ammeter source and the frame running (RST low). The clock plays no part in PD's settling, so the
rest of the pixel is left out. Each current is run in two cases:

- Power-up. VDD ramps from 0 V in 20 us, with every node at 0 V at the start and the photocurrent on.
- Long dark. PD starts at the operating point with no photocurrent, which is VDD to within a few microvolts, and the
  photocurrent steps on 10 us into the run with a 1 us edge.

The settling time is the last time at which M2's current is 0.5% away from its final value, taken from the operating
point at the same current. It is counted from the start of the supply ramp, or from the start of the light step.
Every run lasts 8 ms, and at its end every case is within 0.13% of the final value. Run the bench with:

::

   make powerup

which calls ``signoff sim benches/blocks/blocks.toml powerup`` at tt, ss and ff.

Results
-------

Settling time of M2's current to 0.5%, from ``signoff sim benches/blocks/blocks.toml powerup --corner C`` on the
schematic, with the mirror of eight 3 um by 18.75 um segments a device.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Vsg of M1, tt
     - Power-up, tt
     - Long dark, tt
     - Power-up, ss
     - Long dark, ss
     - Power-up, ff
     - Long dark, ff
   * - 4 nA
     - 1.043 V
     - 1.45 ms
     - 4.56 ms
     - 1.36 ms
     - 4.66 ms
     - 1.58 ms
     - 4.38 ms
   * - 10 nA
     - 1.115 V
     - 0.72 ms
     - 2.03 ms
     - 0.65 ms
     - 2.06 ms
     - 0.79 ms
     - 1.98 ms
   * - 30 nA
     - 1.228 V
     - 0.34 ms
     - 0.81 ms
     - 0.28 ms
     - 0.81 ms
     - 0.38 ms
     - 0.81 ms
   * - 60 nA
     - 1.326 V
     - 0.22 ms
     - 0.48 ms
     - 0.03 ms
     - 0.47 ms
     - 0.25 ms
     - 0.47 ms

At 8 ms every case is within 0.020% of its final value. The long-dark case is the slower one at every current,
because the photocurrent must first pull PD down from VDD by the whole of M1's Vsg (about 1 V at 4 nA, on about
17 pF with the gates) before M1 conducts. The power-up case reaches the neighbourhood of the final value quickly
through M1 and then creeps up in weak inversion. At 60 nA and ss the current approaches from below and is within
0.5% once the supply ramp ends.

Both transients limit the time step to 0.1 us. With a 2 us limit the long stacks' charge left a false tail in M2's
current, up to 1% at 8 ms, while PD no longer moved. The power-up case also starts from the operating point at 0 V
supply, with the photocurrent ramped with the supply, in place of a start with ``uic``, which left the same kind of
tail at ss (``doc/failures.rst``).

Note that a real dark spell of finite length leaves PD below VDD (about 0.3 V below its 4 nA level after about a
second), so the long-dark figures are an upper bound.

Settling delay of the column logic
----------------------------------

``SETTLE_CYCLES`` in ``rtl/ladcol_decimator.sv`` is 4700 cycles of 1 us. It covers the slowest figure above, the
long-dark step to 4 nA at ss (4.66 ms), and counts from the logic's reset. The decimator tests were run after the
change (``make rtl`` and ``python3 -m pytest -q``, 36 passed). Their testbench sets its own shorter delay.

Below 4 nA the settling time grows roughly as the inverse of the current, so a frame flagged as settled is
correct only for photocurrents of 4 nA and above.

Mirror at the process corners
-----------------------------

The integrator block bench ``benches/blocks/integrator.sp`` measures M2's gain against current with V_int at
0.75 V, the output resistance of the stack from V_int stepped 0.15 V either side, gm/ID of M1 at 30 nA, and the gain
against V_int at 60 nA. Run it at ss and ff with:

::

   make mirror-corners

The figures below come from ``signoff sim benches/blocks/blocks.toml integrator --corner C`` on the schematic,
with the mirror of eight 3 um by 18.75 um segments a device.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Gain at 4 nA
     -
     - 1.00000
     - 0.99973
     - 1.00030
   * - Gain at 10 nA
     -
     - 0.99994
     - 0.99973
     - 1.00020
   * - Gain at 30 nA
     -
     - 0.99989
     - 0.99975
     - 1.00000
   * - Gain at 60 nA
     -
     - 0.99987
     - 0.99975
     - 0.99998
   * - Gain change, 4 to 60 nA
     - 0.02% measured at tt in the budget
     - -0.013%
     - 0.002%
     - -0.032%
   * - Gain at 60 nA, V_int 0.60 V
     -
     - 0.99993
     - 0.99978
     - 1.00000
   * - Gain at 60 nA, V_int 1.05 V
     -
     - 0.99971
     - 0.99952
     - 0.99985
   * - Gain at 60 nA, V_int 1.22 V
     -
     - 0.99955
     - 0.99881
     - 0.99975
   * - Gain change, V_int 0.60 to 1.05 V
     -
     - -0.022%
     - -0.026%
     - -0.019%
   * - Output resistance over ID, lowest (at 4 nA)
     - at least 76 V
     - 930 V
     - 923 V
     - 1044 V
   * - gm/ID of M1 at 30 nA
     - at most 8.5 /V
     - 8.14 /V
     - 8.55 /V
     - 7.57 /V
   * - Vsg of M1 at 60 nA
     -
     - 1.326 V
     - 1.368 V
     - 1.266 V

The output resistance has more than ten times its budget at every corner, and the gain moves by less than 0.05%
over the band of currents and of V_int. gm/ID at ss, 8.55 /V, is just above the 8.5 /V bound that the plan's
matching budget assumes. That bound is a block budget and gates nothing. In the match bench, which judges
matching, this mirror's part of the two-channel difference has a standard deviation of 0.52% at tt, 0.55% at ss and
0.48% at ff (``make match-spread``, 100 samples a corner, schematic). Three standard deviations of the whole
difference are 2.84%, 3.06% and 2.63%, above the 2.5% that the design aims at (``doc/attempts.rst``, section
"Match spread").
