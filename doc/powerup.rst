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

Dark pixel after power-up
-------------------------

The column's dark reference pixel is never reset, and its PD carries only the dark current of the kit's photodiode
(``sky130_fd_pr__diode_pw2nd_05v5``, 100 um by 100 um): 20.0 pA at tt, 0.78 pA at ss and 0 C, and 1.28 nA at ff and
70 C. After power-up M1 pulls PD up toward the level at which it carries that current, and PD approaches the level
from below in weak inversion. Until it arrives, M2 carries more than the dark current. While that excess is much
larger than the dark current it falls as C n U_T / t, about 0.57 pC / t with 17 pF on PD, whatever the dark current.
Once it nears the dark current it falls exponentially, with the time constant C n U_T / I_dark (about 25 ms at tt).
The decimator holds the dark row in reset for ``DARK_SETTLE_CYCLES`` (150,000 cycles, 150 ms) after power-up and
starts its dark registers only then.

``benches/blocks/dark_settling.sp`` runs ``ladcol_integrator`` with the kit's photodiode on PD and no light, V_int
held at 0.75 V and the frame running. The supply ramps from 0 V in 20 us with every node at 0 V, and the run lasts
150 ms with a 2 us step limit. The excess is M2's static current at PD's level at each time, read from a copy of the
integrator whose PD is driven from a source, less M2's current at the operating point. M2's own current in the run
moved with the step limit at ss while PD's path did not (``doc/failures.rst``), so it is not used. The figure leaves
out the current that PD's slope couples through M2's gate. The bench gives no figure unless the settled reference's
M2 carries its diode's current within 5%. With gmin back at 1e-15 S it refuses at ss, because the operating point
then fails and ngspice goes on from a wrong one (``tests/test_dark_refusal.py``). Run the bench with:

::

   make dark-settling

which calls ``signoff sim benches/blocks/blocks.toml dark_settling`` at tt, ss and ff, about one CPU minute a
corner.

Results
~~~~~~~

M2's excess over its settled current, and PD's distance below its settled level, from ``make dark-settling`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - Time after power-up
     - Excess, tt
     - PD below level, tt
     - Excess, ss
     - PD below level, ss
     - Excess, ff
     - PD below level, ff
   * - 1 ms
     - 938 pA
     - 208.7 mV
     - 1029 pA
     - 331.0 mV
     - 405 pA
     - 19.45 mV
   * - 4.7 ms
     - 145 pA
     - 104.1 mV
     - 175 pA
     - 230.3 mV
     - 0.41 pA
     - 0.022 mV
   * - 20 ms
     - 20.6 pA
     - 32.3 mV
     - 33.9 pA
     - 148.0 mV
     - 0.05 pA
     - 0 mV
   * - 50 ms
     - 3.60 pA
     - 7.32 mV
     - 11.7 pA
     - 102.7 mV
     - 0.05 pA
     - 0 mV
   * - 100 ms
     - 0.385 pA
     - 0.845 mV
     - 5.10 pA
     - 72.5 mV
     - 0.05 pA
     - 0 mV
   * - 150 ms
     - 0.049 pA
     - 0.106 mV
     - 3.09 pA
     - 56.6 mV
     - 0.05 pA
     - 0 mV
   * - Settled current (M2, diode)
     - 20.06 pA, 20.01 pA
     -
     - 0.805 pA, 0.782 pA
     -
     - 1283.2 pA, 1282.2 pA
     -

At ff the dark current is large enough that the excess is gone within 5 ms, and the 0.05 pA that remains is the
simulator's floor (PD ends 2 uV above its operating point). At tt the excess is 145 pA at 4.7 ms, seven times the
dark current, and the product of excess and time falls from 0.68 pC at 4.7 ms to 0.41 pC at 20 ms as the decay turns
exponential. At 150 ms it is 0.049 pA, 0.24% of the dark current.

At ss, 0 C, the dark current is 0.78 pA and the excess is still in its 1/t part at 150 ms: 3.09 pA, four times the
dark current, with the product of excess and time at 0.46 pC. The run stops there. Extrapolated as 0.46 pC / t, the
excess falls to 2 pA at about 230 ms, and the exponential part that follows has a time constant of about 0.6 s
(0.46 pC over 0.78 pA). That is an extrapolation, not a run. In counts, 3.09 pA is 0.08% of a 4 nA reading, so a
4 nA row corrected with a dark count taken 150 ms after power-up at 0 C still reads within 0.1% from this cause.
The dark pixel's own reading of its current is 3.09 pA high at that time, which is 1.5 times the dark bench's
tolerance of 2% + 2 pA.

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
