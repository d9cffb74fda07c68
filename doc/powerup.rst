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
schematic. The integrator cell was the committed one (the DAC and bias changes in the tree at the time do not enter
this bench).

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
     - 1.031 V
     - 1.50 ms
     - 4.05 ms
     - 1.47 ms
     - 4.14 ms
     - 1.37 ms
     - 3.95 ms
   * - 10 nA
     - 1.102 V
     - 0.66 ms
     - 1.82 ms
     - 0.71 ms
     - 1.81 ms
     - 0.69 ms
     - 1.79 ms
   * - 30 nA
     - 1.214 V
     - 0.32 ms
     - 0.71 ms
     - 0.28 ms
     - 0.71 ms
     - 0.33 ms
     - 0.70 ms
   * - 60 nA
     - 1.311 V
     - 0.21 ms
     - 0.41 ms
     - 0.18 ms
     - 0.41 ms
     - 0.22 ms
     - 0.42 ms

The long-dark case is the slower one at every current, because the photocurrent must first pull PD down from VDD
by the whole of M1's Vsg (about 1 V at 4 nA, on about 14 pF with the gates) before M1 conducts. The power-up case
reaches the neighbourhood of the final value quickly through M1 and then creeps up in weak inversion. That tail
depends on the simulator's settings: the same deck run by plain ngspice, without the sign-off tool's
``ngbehavior=hsa``, gave 1.23 ms at 4 nA and ss in place of 1.47 ms. The long-dark figures agree to the digit
between the two.

Note that a real dark spell of finite length leaves PD below VDD (about 0.3 V below its 4 nA level after about a
second), so the long-dark figures are an upper bound.

Settling delay of the column logic
----------------------------------

``SETTLE_CYCLES`` in ``rtl/ladcol_decimator.sv`` is 4200 cycles of 1 us. It covers the slowest figure above, the
long-dark step to 4 nA at ss (4.14 ms), and counts from the logic's reset. The decimator tests were run after the
change (``make rtl`` and ``python3 -m pytest -q``, 28 passed). Their testbench sets its own shorter delay.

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
with the committed integrator cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss
     - ff
   * - Gain at 4 nA
     -
     - 1.00004
     - 0.99949
     - 1.00055
   * - Gain at 10 nA
     -
     - 0.99991
     - 0.99950
     - 1.00030
   * - Gain at 30 nA
     -
     - 0.99983
     - 0.99955
     - 1.00008
   * - Gain at 60 nA
     -
     - 0.99979
     - 0.99956
     - 0.99998
   * - Gain change, 4 to 60 nA
     - 0.02% measured at tt in the budget
     - 0.025%
     - 0.007%
     - 0.057%
   * - Gain at 60 nA, V_int 0.60 V
     -
     - 0.99988
     - 0.99962
     - 1.00009
   * - Gain at 60 nA, V_int 1.05 V
     -
     - 0.99951
     - 0.99918
     - 0.99975
   * - Gain at 60 nA, V_int 1.22 V
     -
     - 0.99925
     - 0.99821
     - 0.99958
   * - Gain change, V_int 0.60 to 1.05 V
     -
     - -0.038%
     - -0.043%
     - -0.034%
   * - Output resistance over ID, lowest (at 4 nA)
     - at least 76 V
     - 474 V
     - 472 V
     - 531 V
   * - gm/ID of M1 at 30 nA
     - at most 8.5 /V
     - 8.23 /V
     - 8.66 /V
     - 7.62 /V
   * - Vsg of M1 at 60 nA
     -
     - 1.311 V
     - 1.353 V
     - 1.249 V

The output resistance has six times its budget at every corner. The gain change from 4 to 60 nA at ff, 0.057%,
is larger than the 0.02% that the ratio budget carries for the mirror. gm/ID at ss, 8.66 /V, is above the 8.5 /V
bound that the matching budget assumes. That bound is a block budget and gates nothing, and the match bench is what
judges matching, but the mirror's share of the mismatch at ss is about 2% above its planned value.
