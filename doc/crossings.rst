Crossing runs
=============

The column is signed off at three corners, where process, supply and temperature push the same way: tt
(1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, resistors and capacitors
low). The specification's ranges also allow the combinations in between, where they push against each other. The
crossing runs take each block's shortest bench once through those combinations, outside CI. They also load one
pixel beyond full scale, measure the photodiode node's headroom above full scale, and measure the column's full
scale at ss on the drawn pixel.

The corners and rows are in ``benches/crossings/crossings.toml``, a configuration of kind models. Every row in it is
a stretch row, so it is printed and gates nothing. The rows hold the specification's limits and the plan's block
budgets unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_1v62_70c``
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ``ff_1v62_70c``
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ``ff_1v98_0c``
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ``tt_rc_high``
     - tt
     - 1.8 V
     - 27 C
     - high
   * - ``tt_rc_low``
     - tt
     - 1.8 V
     - 27 C
     - low
   * - ``ss``
     - ss
     - 1.62 V
     - 0 C
     - high

The last corner is the signed-off slow corner, where the headroom, overrange and full-scale runs are made.
Slow transistors with low passives and fast transistors with high passives were not run. The passives were
crossed against typical transistors only.

Running them
------------

Both targets run one ngspice process at a time with the kit's models at each corner. Each run folder keeps the
deck (``run.sp``), the cells it simulated (``cells.spice``) and the log, and ``spec/table.md`` and
``spec/values.csv`` list the rows.

.. list-table::
   :header-rows: 1
   :widths: 18 42 25 15

   * - Target
     - What it runs
     - Output folder
     - Netlist
   * - ``make crossings``
     - ``bias``, ``integrator``, ``dac_packet``, ``comparator``, ``column_line``, ``decimator_cosim``, ``drift``,
       ``supply`` and ``pd_headroom`` at the five crossings (about 35 minutes), ``match`` with three mismatch
       samples at each (about 5 minutes), then ``integrator``, ``dac_packet`` and ``column_line`` from
       ``benches/blocks/blocks.toml`` at tt, ss and ff for reference (about 15 minutes)
     - ``build/sim/crossings/corners``, ``build/sim/crossings/match``, ``build/sim/crossings/reference``
     - schematic
   * - ``make crossings-column``
     - ``column`` at ss (about 13 minutes)
     - ``build/sim/crossings/column_ss``
     - pixel extracted from the drawn layout, column foot schematic
   * -
     - ``column_overrange``, ``pd_headroom`` and ``light_step`` at ss (about 22 minutes)
     - ``build/sim/crossings/overrange_ss``
     - schematic

Every figure below comes from these runs, with the integrator's mirror of eight 3 um by 18.75 um segments (450 um2
a device). The drawn pixel is the one that ``layout/ladcol_pixel.py`` draws with that mirror. signoff prints "on
the schematic" for the ss column run because the bias block, the receiver and the reset driver are schematics,
while the pixel in it is the extracted one. In these runs the column driver was still the first one, with a
standard nfet_01v8 pull-down pair. The driver has since been resized for the drawn line (``doc/failures.rst``), and
the five column line rows below come from ``signoff sim benches/crossings/crossings.toml column_line`` at the five
crossings with it (``build/sim/crossings/column_line_driver``), on a line of the drawn cell's wiring. The other runs
were not repeated with the resized driver, which moves COL's edges and the switching current on VDDS and VSSS.

Block and channel benches
-------------------------

Figures from ``make crossings`` in ``build/sim/crossings/corners``, schematic. A figure outside its limit is marked
"missed".

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 11 11

   * - Figure
     - Limit
     - ss_1v62_70c
     - ff_1v62_70c
     - ff_1v98_0c
     - tt_rc_high
     - tt_rc_low
   * - VREF (``bias.vref_v``)
     - 0.70 to 0.80 V
     - 0.761
     - 0.700
     - 0.743
     - 0.775
     - 0.737
   * - VREF minus VRST (``bias.step_mv``)
     - 60 to 90 mV
     - 83.1
     - 67.0
     - 65.7
     - 84.8
     - 63.6
   * - Least saturation margin of a bias copy
     -
     - 0.158 V
     - 0.279 V
     - 0.525 V
     - 0.331 V
     - 0.374 V
   * - VCAS shift under a bright column's 0.3 uA
     -
     - 6.0 mV
     - 5.0 mV
     - 4.8 mV
     - 6.0 mV
     - 4.7 mV
   * - Mirror output resistance over ID, lowest
     - at least 76 V
     - 968 V
     - 952 V
     - 889 V
     - 930 V
     - 930 V
   * - Mirror gm/ID at 30 nA
     - at most 8.5 /V
     - 7.46
     - 7.57
     - 8.68, missed
     - 8.14
     - 8.14
   * - Mirror gain change, V_int 0.60 to 1.05 V at 60 nA
     -
     - -0.033%
     - -0.034%
     - -0.020%
     - -0.022%
     - -0.022%
   * - Packet at V_int 0.75 V (``dac_packet``)
     - 76 to 84 fC
     - 83.8
     - 84.5, missed
     - 82.0
     - 82.7
     - 82.7
   * - Packet spread over the band
     - at most 0.3%
     - 0.44%, missed
     - 0.36%, missed
     - 0.29%
     - 0.34%, missed
     - 0.34%, missed
   * - Wrong comparator decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Latch output separation, least
     - at least 1 V
     - 1.62
     - 1.62
     - 1.62
     - 1.62
     - 1.62
   * - STB delay after EN, rising
     - 0.6 to 1.5 ns
     - 1.496
     - 0.906
     - 0.744
     - 1.295
     - 0.827
   * - STB delay after EN, falling
     - 0.6 to 1.5 ns
     - 1.275
     - 0.702
     - 0.649
     - 1.146
     - 0.724
   * - EN width change, 1.62 V to 1.98 V
     - within 50 ps
     - 2 ps
     - -3 ps
     - -2 ps
     - 1 ps
     - 0 ps
   * - Latch mean current
     - at most 0.5 uA
     - 0.12
     - 0.16
     - 0.26
     - 0.18
     - 0.18
   * - COL valid after the slot start
     - at most 6 ns
     - 5.70
     - 4.09
     - 3.17
     - 4.41
     - 3.93
   * - Wrong column levels at 6 ns and 9 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Driver on-resistance
     - at most 1000 Ohm
     - 207
     - 169
     - 135
     - 163
     - 163
   * - Idle driver load on COL
     - at most 5 fF
     - 15.1, missed
     - 12.2, missed
     - 12.6, missed
     - 13.9, missed
     - 13.9, missed
   * - Driver current at a 1 MHz bit
     - at most 4.5 uA
     - 7.77, missed
     - 7.50, missed
     - 9.12, missed
     - 8.50, missed
     - 8.51, missed
   * - Decimator count errors (``decimator_cosim``)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Zero-input drift (``drift``)
     - at most 0.1 nA
     - 0.0002
     - 0.0011
     - 0.0003
     - 0.0002
     - 0.0002
   * - Gain shift, 1.62 V to 1.98 V at 30 nA (``supply``)
     - at most 3%
     - 0.03%
     - 0.23%
     - 0.18%
     - 0.13%
     - 0.25%
   * - PD above VSS at 100 nA (``pd_headroom``)
     - at least 0.1 V
     - 0.226
     - 0.254
     - 0.549
     - 0.380
     - 0.380

The supply bench sets 1.62 V and 1.98 V itself, so at each crossing it takes only the process, the temperature and
the passives from the corner. The specification states the supply row at 27 C and the drift row at the fast corner
and 70 C, and the other temperatures are shown here for the crossings alone.

Matching
--------

``match`` ran three fixed-seed mismatch samples at each crossing, from ``make crossings`` in
``build/sim/crossings/match``, schematic. The samples draw the same mismatch at every corner.

.. list-table::
   :header-rows: 1

   * - Conversion gain difference of two channels at 30 nA
     - ss_1v62_70c
     - ff_1v62_70c
     - ff_1v98_0c
     - tt_rc_high
     - tt_rc_low
   * - Sample 1
     - 0.34%
     - 0.36%
     - 0.41%
     - 0.33%
     - 0.56%
   * - Sample 2
     - 1.06%
     - 0.99%
     - 1.14%
     - 1.10%
     - 1.07%
   * - Sample 3
     - 0.04%
     - 0.04%
     - 0.01%
     - 0.02%
     - 0.02%

Every sample is within the specification's 3%. Three samples show that the crossings do not move the match, and
they are no substitute for the 20 samples of the sign-off run.

Photodiode headroom at ss
-------------------------

``pd_headroom`` holds V_int at the top of the full-scale band (1.05 V) and reads the PD node from the operating
point, then moves V_int to 1.22 V, the plan's limit for M2. Figures from ``make crossings-column`` in
``build/sim/crossings/overrange_ss``, schematic, at ss.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - PD above VSS
     - Vsg of M1
     - Mirror gain, V_int 1.05 V
     - Mirror gain, V_int 1.22 V
   * - 60 nA
     - 0.252 V
     - 1.368 V
     - 0.99952
     - 0.99887
   * - 80 nA
     - 0.204 V
     - 1.416 V
     - 0.99950
     - 0.99840
   * - 100 nA
     - 0.162 V
     - 1.458 V
     - 0.99946
     - 0.99745

PD stays above the plan's 0.1 V at 100 nA, 25% beyond full scale, and M2 keeps its gain within 0.26% at 1.22 V.

Full scale at ss
----------------

The column bench at ss on the drawn pixel, from ``make crossings-column`` in ``build/sim/crossings/column_ss``.
The pixel is the one extracted from the drawn layout, and the bias block, receiver and reset driver are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss
   * - N*(60 nA)/N*(10 nA)
     - 5.88 to 6.12
     - 5.991
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     - 0.06686
   * - Count errors, rows 0, 98 and 99
     - 0
     - 0
   * - Full scale, 60 nA x 128 / N*(60 nA)
     - 76 to 84 nA, stated at tt
     - 80.05 nA
   * - Supply current per channel
     - at most 10 uA, stated at tt
     - 4.72 uA
   * - N* of rows 0, 98 and 99
     -
     - 95.95, 6.415, 16.01
   * - Packet of row 0
     -
     - 78.4 fC
   * - dV_pkt of row 0
     -
     - 0.120 V
   * - VBD, VCAS and VRST excursions at the far end
     -
     - 1.26, 2.45, 0.83 mV

Full scale at ss is within 0.1% of the specification's 80 nA, and both ratio rows are met with the drawn pixel.
dV_pkt is 0.120 V rather than the plan's 0.15 V, because C_int is larger with the high capacitor corner and the
extracted wiring, so the integrator band is narrower than planned and the headroom larger.

Overrange
---------

``benches/crossings/column_overrange.sp`` runs the column bench for two frames at ss. Row 0 converts 100 nA in the
first frame, 25% above full scale, and the light drops back to 60 nA while PIX_RST is high between the frames. Rows
98 and 99 convert 4 and 10 nA in both. ``benches/crossings/overrange.py`` reads the run's ``column.dat`` and
``pd.dat`` with the column measurement's own helpers and prints each frame's figures. A file that is missing,
truncated or garbled stops it with an error and no figure, and ``tests/test_overrange.py`` checks that on
synthetic two-frame records. Figures from ``make crossings-column`` in ``build/sim/crossings/overrange_ss``,
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - First frame
     - Second frame
   * - Row 0 current
     -
     - 100 nA
     - 60 nA
   * - Row 0 count, decimator
     - 128 in the first frame
     - 127, missed
     - 110
   * - Row 0 pulses 2 to 128 without a packet
     - 0
     - 0
     -
   * - V_int of row 0, highest
     -
     - 1.459 V
     - 1.260 V
   * - PD of row 0 at the frame's start and end
     -
     - 0.162 V, 0.162 V
     - 0.160 V, 0.250 V
   * - Count errors, rows 0, 98 and 99
     - 0
     - 0
     - 0
   * - Counts of rows 98 and 99
     - equal in both frames
     - 6, 16
     - 6, 16
   * - N* of row 98 (4 nA)
     -
     - 6.2657
     - 6.2649
   * - N* of row 99 (10 nA)
     -
     - 15.657
     - 15.655
   * - N*(60 nA)/N*(10 nA)
     - 5.88 to 6.12
     -
     - 7.072, missed
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     -
     - 0.0566, missed
   * - VBD, VCAS and VRST excursions at the far end
     -
     - 1.60, 1.94, 0.64 mV
     - 1.53, 1.37, 0.62 mV

The overranged row saturates cleanly: from pulse 2 on every pulse carries a packet, the column line and the
decimator agree in every slot, and V_int stops at 1.46 V, where M2 leaves saturation and its current falls to the
packet rate. The neighbours do not notice it. Rows 98 and 99 keep their counts, their N* moves by 0.012% and 0.016%
between the frames, and the shared lines move by at most 0.6 mV more than in the next frame. The row's recovery
misses, because the second frame reads 18% high (see below).

Misses and their causes
-----------------------

Overrange count of 127
~~~~~~~~~~~~~~~~~~~~~~

Pulse 1 of a frame carries the decision taken at the end of the guard pulse. Row 0's guard pulse comes 12 ns after
PIX_RST falls, when V_int is only a few millivolts above VRST, so that decision is always 0 and row 0 can count at
most 127 in a 128-cycle frame. A row later in the cycle integrates up to 1 us before its guard decision and reaches
128 at 100 nA. This is the frame's start residue that N* takes out. The overranged row has no empty pulse after
pulse 1 (row ``overrange_saturation``), so the loop itself saturates cleanly, but the row ``overrange_count`` stays
missed as written.

Recovery after the overrange
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second frame's ratios miss their limits (7.072 against 6 ± 2%, 0.0566 against 1/15 ± 4%) because row 0's N*
reads 18% high. The cause is the photodiode node, not the overrange. At 100 nA, M1's Vsg is 90 mV larger than at
60 nA, and after the light drops only the difference between M1's current and the photocurrent recharges PD's
10.5 pF and the mirror gates. M2 therefore copies more than 60 nA well into the second frame. The PD of row 0 starts
the second frame at 0.160 V and ends it at 0.250 V, against 0.252 V settled.

``benches/crossings/light_step.sp`` separates the two effects on the integrator alone, with V_int held by an
ammeter source and the column's reset timing. Figures from ``make crossings-column`` in
``build/sim/crossings/overrange_ss``, schematic, at ss.

.. list-table::
   :header-rows: 1

   * - Case
     - Second frame's charge against 60 nA
     - Third frame's charge against 60 nA
     - M2 within 1% after
   * - Light from 100 nA to 60 nA, V_int in the band
     - +16.5%
     - +0.42%
     - 147 us
   * - The same, V_int at 1.40 V in the first frame
     - +16.9%
     - +0.44%
     - 149 us
   * - 60 nA throughout, V_int at 1.40 V in the first frame
     - -0.23%
     -
     -

M2 leaving saturation in the overranged frame adds only 0.4% to the next frame. Any light step of this size costs
the frame after it, with or without an overrange, and the third frame is within 0.5%. In a 512-cycle frame the same
excess charge still gives about 4%. The datasheet must therefore tell you to discard the frame after an overrange
or a change of light, as it does for the settling after power-up in ``doc/powerup.rst``.

COL valid after 6.3 ns at ss_1v62_70c
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This miss is mended. The column driver's pull-down pair became nfet_01v8_lvt, and the whole driver was later
resized for the drawn line, whose wiring the bench then lacked (``doc/failures.rst``). With the resized driver the
bench gives COL valid at 5.70 ns at ss_1v62_70c and 5.78 ns at ss (``make block BENCH=column_line CORNER=ss``), and
the idle load and the driver current now miss their plan budgets, as the table shows. The rest of this section is
the analysis of the standard pair as it was.

The falling edges missed. In ``build/sim/crossings/corners`` the two slots where COL falls are valid at 6.26 and
6.30 ns, and the rising edges at 5.51 and 5.54 ns. At ss and 0 C every edge is valid by 5.83 ns
(``build/sim/crossings/reference``), so heat at the low supply slows the NMOS pull-down pair (two fingers of 1.4 um)
more than the PMOS pull-up. The slot clock samples at 7.5 ns, so the column still counts correctly, but the plan's
6 ns margin is lost at this crossing.

A copy of the column line bench that also records the driver's inner nodes (run in
``build/scratch/crossings/line_edges``) shows where the time goes at ss_1v62_70c. STB rises 1.68 ns after the row
clock and the pull-down gate 1.90 ns after it, and COL then needs 4.4 ns to fall below 20% of VDD at the foot. The
same bench with copies of ``ladcol_coldrv`` gave these results at ss_1v62_70c:

.. list-table::
   :header-rows: 1

   * - Pull-down pair
     - COL valid
     - Idle load on COL
     - Run folder
   * - nfet_01v8, two fingers of 1.4 um (as drawn)
     - 6.30 ns
     - 4.97 fF
     - ``build/scratch/crossings/line_edges``
   * - nfet_01v8, two fingers of 2.8 um
     - 5.80 ns
     - 6.58 fF
     - ``build/scratch/crossings/line_pulldown``
   * - nfet_01v8_lvt, two fingers of 1.4 um
     - 5.76 ns
     - 4.76 fF
     - ``build/scratch/crossings/line_lvt``

The wider pair breaks the 5 fF budget for an idle driver. The low-threshold pair meets both budgets, and at ff it is
valid at 3.71 ns with 3.46 fF of idle load.

Packet at ff_1v62_70c and packet spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These two block budgets also miss at the signed-off corners (``build/sim/crossings/reference``), so the crossings
do not cause them. The spread is 0.34% at tt, 0.34% at ss and 0.36% at ff, and the packet is 84.5 fC at ff. The
bench biases the sink from an ideal 8 uA, so its absolute packet follows the sink's temperature, while in the column
the bias block sets it (78.4 fC in the ss column run).

The spread comes from the cascode switch (1 um by 0.35 um). Its finite output resistance lets the sink's drain node
follow V_int by a few millivolts, and that node's charge is part of the packet. A copy of ``ladcol_dac`` with the
switch at 2 um by 0.7 um, run through the same bench (``build/scratch/crossings/dac_cascode``), gave a spread of
0.29% at ss_1v62_70c and 0.23% at tt, and drew 6.8 fC of gate charge a packet from VCAS instead of 3.4 fC. The ratio
budget carries the spread as 0.15%, because each row's own dV_pkt takes out most of it, and both ratio rows are met
at every signed-off corner.

gm/ID at ff_1v98_0c
~~~~~~~~~~~~~~~~~~~

The mirror's gm/ID at 30 nA is 8.68 /V at ff and 0 C, against the 8.5 /V that the matching budget assumes. Cold
raises gm/ID in weak and moderate inversion, and ss at 0 C gives 8.55 /V (``build/sim/crossings/reference``). The
match bench is what judges matching, and it stays at or below 1.14% at every crossing.

Reruns with the extracted wire loads
------------------------------------

The figures above were made with the block files' first wire-load estimates. Those estimates were later replaced by
values rounded from the drawn pixel's extraction (``doc/failures.rst``), and the clock buffer's delay resistor was
shortened. Only these block benches were run again, one corner each, on the schematic:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Packet
     - Packet spread over the band
     - STB delay, rising and falling
     - Run folder
   * - ``dac_packet`` at tt
     - 80.4 fC
     - 0.53%, missed
     -
     - ``build/sim/wireloads/dac_packet_tt``
   * - ``dac_packet`` at ff
     - 82.8 fC
     - 0.51%, missed
     -
     - ``build/sim/wireloads/dac_packet_ff``
   * - ``dac_packet`` at ff_1v62_70c
     - 83.3 fC
     - 0.48%, missed
     -
     - ``build/sim/wireloads/dac_packet_ff_1v62_70c``
   * - ``comparator`` at tt
     -
     -
     - 1.11 ns, 0.91 ns
     - ``build/sim/wireloads/comparator_tt_r23``

Later the comparator gained its output buffers and latch-node reset, its tail was shortened to 1 um, and its bench
gained the pixel's wiring on OUTP, OUTN, EN and STB (``doc/failures.rst``). The comparator bench was run again with
``signoff sim benches/crossings/crossings.toml comparator --samples 0``, one corner at a time, on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong decisions
     - STB delay, rising and falling
     - Decision time
     - Latch mean current
     - Run folder
   * - tt
     - 0
     - 1.31 ns, 1.07 ns
     - 2.8 ns
     - 0.71 uA, missed
     - ``build/sim/nor/cmp2_tt``
   * - ss
     - 3, missed (2 mV below VREF decided high)
     - not measured: the wrong channel gave no decision edge
     -
     -
     - ``build/sim/nor/cmp2_ss``
   * - ss_1v62_70c
     - 0
     - 1.83 ns, missed; 1.46 ns
     - 5.4 ns
     - 0.52 uA, missed
     - ``build/sim/nor/cmp2_ss_1v62_70c``

The STB delay grew by the 39 fF of STB wiring that the bench now carries. ff_1v98_0c and the other crossing corners
were not rerun with the buffers.

The packet now meets its 76 to 84 fC budget at ff and ff_1v62_70c. The spread grew from about 0.35% to about 0.5%
with the heavier gate nets, and which part of the DAC carries the increase has not been traced. The other crossing
corners were not rerun.
