Attempts on the column rows
===========================

Each entry is one run of ``signoff sim signoff/ladcol.toml column --corner tt`` on the schematic, with what changed
before it and the figures it printed. The limits are 5.88 to 6.12 for N*(60)/N*(10), 0.064 to 0.0693 for
N*(4)/N*(60), and 76 to 84 nA for full scale.

.. list-table::
   :header-rows: 1
   :widths: 5 45 12 12 12 14

   * - Run
     - Change before the run
     - 60/10
     - 4/60
     - full scale
     - verdict
   * - 1
     - First whole column. Packet 126 fC, rails 3.1 Ohm a row.
     - 6.004
     - 0.0690
     - 124.8 nA
     - full scale missed
   * - 2
     - Sink of three units against a four-unit VBD diode, packet 80 fC. VCAS from a cascode replica.
     - 5.830
     - 0.0738
     - 79.6 nA
     - both ratios missed
   * - 3
     - VDD and VSS rails widened to 0.1 and 0.16 Ohm a row, photodiode returned to the row's VSS.
     - 5.777
     - 0.0703
     - 80.9 nA
     - both ratios missed
   * - 4
     - PIX_RST bridge held high while the logic output is undefined. The logic output is low, not undefined, at
       the operating point, so nothing changed.
     - 5.777
     - 0.0703
     - 80.9 nA
     - both ratios missed
   * - 5
     - Integrators start in the band (``.ic`` on V_int), so the first reset no longer kicks PD.
     - 5.886
     - 0.0687
     - 80.8 nA
     - all met

Run 2 showed the far rows' packets 5% large and their integrators disturbed by 200 mV at each far-row pulse, from
supply bounce on the narrow rails. Run 3 still read the 4 nA row 11% high at the start of the frame, falling to 2%
high at its end: its photodiode node was settling, with a time constant of about 140 us, from a kick at the first
reset. Run 5 removed that kick. The 60 nA row still reads about 1% low, and the far rows 1 to 2% high, so the
margins are 0.1% on N*(60)/N*(10) and 0.9% on N*(4)/N*(60).

A single pixel on ideal supplies, reset at 2 us and run for 38 us at 4 nA, showed no measurable move of PD across
the start of the frame, so the kick of run 3 came from the bench's start. The cause of the remaining 1 to 2% has not
been found. Longer benches, which let PD settle through several frames, and a cascode on M2, which holds M2's drain
through reset, are the next things to try on these rows.

Repairs of the first column
---------------------------

The first column met its rows at tt with 0.1% of margin. The targets for the repairs are half of each tolerance at
every corner on the schematic: 5.94 to 6.06 for N*(60)/N*(10) and 0.06533 to 0.06800 for N*(4)/N*(60).

Bench variants at tt on the first column's cells found where the error came from. Each variant sets one group of
rails to 1 mOhm a row in the column bench and leaves the rest as drawn.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15

   * - Variant of ``benches/column.sp``, tt
     - 60/10
     - 4/60
   * - As landed (VDD 0.1, VSS 0.16, DGND 0.5 Ohm a row)
     - 5.8855
     - 0.068688
   * - VDD at 1 mOhm a row
     - 5.9750
     - 0.067063
   * - VSS at 1 mOhm a row
     - 5.9215
     - 0.067818
   * - DGND at 1 mOhm a row
     - 5.8932
     - 0.068596
   * - Every rail at 1 mOhm a row
     - 5.9653
     - 0.067092

Most of the error rode on VDD and the rest on VSS, the rails that the pixels' own clock buffer, latch, hold stage and
column driver shared with the mirror and C_int. DGND, which carries only the sinks' current, hardly mattered. The
repairs then ran as follows, each a run of ``signoff sim signoff/ladcol.toml column --schematic`` at the corner
named.

.. list-table::
   :header-rows: 1
   :widths: 5 43 8 10 12 10 12

   * - Run
     - Change before the run
     - Corner
     - 60/10
     - 4/60
     - full scale
     - verdict
   * - 6
     - Switching part of the pixel on its own rails VDDS and VSSS, 420 fF of MOS decoupling on VDD in every pixel,
       400 fF of MIM on VCAS and on VBD in every pixel, VBD diode fed by IREF directly.
     - tt
     - 5.9609
     - 0.067137
     - 80.39 nA
     - target met
   * - 7
     - VCAS branch at 30 uA in place of 3 uA, VBD diode as one sink unit 10.6 um long.
     - tt
     - 5.9608
     - 0.067142
     - 80.87 nA
     - target met
   * - 7
     - as above
     - ss
     - 5.9655
     - 0.067076
     - 79.92 nA
     - target met
   * - 7
     - as above
     - ff
     - 5.9550
     - 0.067247
     - 82.35 nA
     - target met
   * - 8
     - Mirror of eight 3 x 18.75 um segments a device, wire loads from the extraction (V_int 60 fF, cascode
       source 7 fF, M2's drain 12.5 fF), the other rows' VBD and VCAS loads split between foot and far end.
     - tt
     - 6.0038
     - 0.066656
     - 80.22 nA
     - target met
   * - 8
     - as above
     - ss
     - 6.0061
     - 0.066634
     - 79.34 nA
     - target met
   * - 8
     - as above
     - ff
     - 6.0014
     - 0.066727
     - 81.68 nA
     - target met

Supply sensitivity
------------------

``benches/supply.sp`` measures one channel's conversion gain at 30 nA at 1.62 V and 1.98 V. The first column moved
1.94% at tt, because the packet followed the bias block's PMOS copies. With the VBD diode fed by IREF directly and
the copies 8 um long, the shift fell to 0.052% at tt, 0.100% at ss and 0.130% at ff, with V_int held at 0.825 V.
With V_int held at 0.9 V, as the bench now does, the largest shift of the three corners was 0.139%, at ff, and
with the mirror of 450 um2 a device it is 0.215% at ff in ``make test`` (0.173% at tt, 0.005% at ss). A
low-voltage cascode on the copies brought VCAS's own move over supply from 12 mV to 5 or 6 mV, but left only 0.05 V
of margin at ss, 1.62 V, 0 C, so it was not kept. At 0.019 fC a millivolt of VCAS, the 12 mV stand for about 0.3%
of packet at most, and the bench shows less.

Matching
--------

Each entry is one run of ``signoff sim signoff/ladcol.toml match --corner tt`` with its 20 mismatch samples, giving
the rms of the 20 gain differences and the worst of them. Three sigma must stay under the 3% limit.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Change before the run
     - rms
     - worst
   * - First column as landed
     - 1.05%
     - 1.97%
   * - VBD diode fed by IREF, as two sink units in series
     - 1.00%
     - 1.83%
   * - Cascode switch grown to 2 um by 0.7 um
     - 1.03%
     - 2.06%
   * - Sink units grown to 5 um by 10 um (packet 140 fC)
     - 1.15%
     - 2.01%
   * - Clock buffer and hold stage devices four times wider
     - 1.03%
     - 1.92%
   * - Sink units 1.77 um by 3.54 um, with the old bias
     - 1.36%
     - 2.38%
   * - VBD diode one sink unit 10.6 um long (the sizes kept)
     - 0.99%
     - 2.05%

Growing the sink or the cascode switch did not lower the spread, because a larger sink also takes more channel
charge in each packet and the spread of that charge grows with it.

The bench was then moved to V_int held at 0.9 V (``doc/failures.rst``) and run at every corner. Each sample's gain
difference splits into a mirror part (the ratio of the two mirror gains) and a packet part (the ratio of the two
packets), and the rms of each part over the 20 samples shows which one sets the spread.

.. list-table::
   :header-rows: 1
   :widths: 40 8 10 10 10 12 12

   * - Mirror, ``match`` bench with V_int at 0.9 V
     - Corner
     - rms
     - three sigma
     - worst
     - mirror part
     - packet part
   * - five 2 x 20 um segments a device (200 um2)
     - tt
     - 1.022%
     - 3.07%
     - 2.00%
     - 0.96%
     - 0.66%
   * - five 2 x 20 um segments a device (200 um2)
     - ss
     - 1.091%
     - 3.27%
     - 1.93%
     - 1.01%
     - 0.71%
   * - five 2 x 20 um segments a device (200 um2)
     - ff
     - 0.956%
     - 2.87%
     - 1.98%
     - 0.89%
     - 0.65%
   * - eight 3 x 18.75 um segments a device (450 um2)
     - tt
     - 0.825%
     - 2.48%
     - 1.87%
     - 0.43%
     - 0.69%
   * - eight 3 x 18.75 um segments a device (450 um2)
     - ss
     - 0.899%
     - 2.70%
     - 2.08%
     - 0.45%
     - 0.74%
   * - eight 3 x 18.75 um segments a device (450 um2)
     - ff
     - 0.786%
     - 2.36%
     - 1.72%
     - 0.40%
     - 0.69%

With 200 um2 a device the mirror part was the larger one, and three sigma missed 3% at tt and ss. The mirror now
has 450 um2 a device at the same W/L, so its gm/ID and Vsg are unchanged and the photodiode node carries about
more gate capacitance, so it settles more slowly (``doc/powerup.rst``). The packet part now sets the spread. The
larger mirror's runs used a copy of the cell files with the new mirror, before the integrator cell took the same
sizes. Every run drew the bench's 20 samples at the default seed.

Match spread
------------

The match bench runs two schematic core pixels (``ladcol_pixel_core``) with every load of the pixel on EN, STB,
BIT, VCAS and VBD. Two make targets trace its spread outside the sign-off, both on the schematic and both reading
the signed gain differences of the bench:

- ``make match-split`` runs the 20 fixed seeds at tt once with every device as drawn and once for each device
  group with that group's mismatch removed.
- ``make match-spread`` runs 100 samples at tt, ss and ff.

A group's mismatch is removed by ``mult=1e6`` on its instances. The kit's MOS models use ``mult`` only in the
mismatch term of the threshold (``/sqrt(l*w*mult)``), and a single nfet_01v8 of 2.5 um x 5 um carried 1.962117 uA
with and without ``mult=1e6`` at tt without mismatch, so the nominal circuit does not move. The run with every
group removed gives 0.002%, and the comparator's run gives the same mean as the whole run to 0.001%.

The kit's MIM model has no mismatch, so C_int's is added by hand as 0.1% a capacitor for 16 um x 16 um, 0.141% on
the difference of two channels, summed in quadrature into the column "with C_int". In a charge-balance loop the
count depends on the mirror current over the packet charge, and C_int cancels to first order, so this term is an
upper bound. The share of a group is the standard deviation, sample by sample, of the whole run's difference minus
the run without that group's mismatch. The mirror part is the spread of the ratio of the two mirror gains, and the
packet part the spread of the ratio of the two packets.

.. list-table:: ``make match-split``, schematic, tt, the 20 seeds of the sign-off, 16.9 minutes on 3 cores
   :header-rows: 1

   * - Mismatch removed on
     - Standard deviation
     - With C_int
     - Three sigma with C_int
     - Worst sample
     - Mirror part
     - Packet part
     - Share of the group
   * - nothing (whole)
     - 1.422%
     - 1.429%
     - 4.29%
     - 2.896%
     - 0.686%
     - 1.075%
     -
   * - mirror (M1 and M2, 32 halves)
     - 1.075%
     - 1.084%
     - 3.25%
     - 2.077%
     - 0.001%
     - 1.075%
     - 0.691%
   * - sinks (XMSA to XMSC)
     - 1.186%
     - 1.195%
     - 3.58%
     - 2.377%
     - 0.686%
     - 0.887%
     - 0.688%
   * - cascode switch (XMC)
     - 1.254%
     - 1.262%
     - 3.79%
     - 2.510%
     - 0.686%
     - 0.955%
     - 0.410%
   * - gate drivers (XDP, XDN, XGP1, XGP2, XGN1, XGN2)
     - 1.243%
     - 1.251%
     - 3.75%
     - 2.440%
     - 0.686%
     - 0.810%
     - 0.826%
   * - clock buffer
     - 1.485%
     - 1.491%
     - 4.47%
     - 3.235%
     - 0.686%
     - 1.143%
     - 0.152%
   * - comparator
     - 1.422%
     - 1.429%
     - 4.29%
     - 2.898%
     - 0.686%
     - 1.075%
     - 0.001%
   * - rest of the pixel (hold stage, steering and reset switches, column driver, reset complement)
     - 1.422%
     - 1.429%
     - 4.29%
     - 2.896%
     - 0.686%
     - 1.074%
     - 0.001%
   * - every device
     - 0.002%
     - 0.141%
     - 0.42%
     - 0.075%
     - 0.001%
     - 0.002%
     - 1.421%

With the bench on the core pixel, the 20 samples at tt spread far more than the 1.03% that the blocks' bench gave,
and the worst of them, 2.896%, sits close to the 3% row. The gate drivers of the cascode switch set the largest
share, then the mirror and the sinks, then the cascode switch. The minimum PMOS that lifts the cascode gate to VCAS
has only VCAS as its drive, so its threshold moves the start of each packet, and the minimum PMOS of the NAND moves
its end. The comparator and the rest of the pixel take no part, because the bench holds V_int above VREF and every
decision is a one.

``make match-spread`` then ran 100 samples at each corner, on the schematic, before and after the growth below.
Samples 1 to 20 at tt are the sign-off's 20 seeds, so the locked row's figure is the worst of those 20.

.. list-table:: ``make match-spread``, schematic, 100 samples a corner
   :header-rows: 1

   * - Design
     - Corner
     - Mean
     - Standard deviation
     - Three sigma with C_int
     - Worst of 100
     - Worst of the first 20
     - Mirror part
     - Packet part
   * - before (28.1 minutes on 2 cores)
     - tt
     - -0.030%
     - 1.207%
     - 3.65%
     - 3.578%
     - 2.896%
     - 0.521%
     - 1.065%
   * - before
     - ss
     - -0.064%
     - 1.577%
     - 4.75%
     - 4.486%
     - 3.166%
     - 0.550%
     - 1.467%
   * - before
     - ff
     - -0.014%
     - 1.048%
     - 3.17%
     - 2.927%
     - 2.556%
     - 0.482%
     - 0.895%
   * - after (18.1 minutes on 3 cores)
     - tt
     - -0.012%
     - 0.937%
     - 2.84%
     - 2.578%
     - 2.380%
     - 0.521%
     - 0.751%
   * - after
     - ss
     - -0.036%
     - 1.010%
     - 3.06%
     - 2.633%
     - 2.339%
     - 0.550%
     - 0.828%
   * - after
     - ff
     - 0.006%
     - 0.866%
     - 2.63%
     - 2.436%
     - 2.283%
     - 0.483%
     - 0.686%

Before the growth, one sample in 100 at tt (3.578%) and several at ss (up to 4.486%) broke the 3% row, although
the sign-off's 20 seeds at tt stayed under it. The design aims at three standard deviations under 2.5% at every
corner, so that any 20 samples pass 3% with margin. It is not reached. After the growth every one of the 300
samples is under 3%, and three sigma is 2.84% at tt, 3.06% at ss and 2.63% at ff.

Growth
~~~~~~

Each trial ran the sign-off's 20 seeds at tt on a copy of the cell files (``python3 -m ladcol.match spread
--corners tt --samples 20 --cells DIR``), on the schematic. The same seeds give each device the same draw when only
its size changes, so a trial's difference from the whole run, sample by sample, shows what the change removed.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change from the design before
     - Standard deviation
     - Worst of 20
     - Packet at tt
     - Time
   * - 1
     - Cascode gate PMOS 1.5 um wide (was 0.42 um), its NMOS and the NAND's devices twice as wide, cascode
       switch 2 um wide (was 1 um)
     - 1.155%
     - 2.354%
     - 84.7 fC
     - 5 minutes, 2 cores
   * - 2
     - Trial 1 with sink units of 5 um x 10 um (was 2.5 um x 5 um)
     - no figure
     - no figure
     - 160 fC
     - 5 minutes, 1 core
   * - 3
     - Trial 1 with the cascode gate PMOS 3 um wide and the NAND's devices 3.6 times their first width
     - 1.142%
     - 2.341%
     - 85.1 fC
     - 5 minutes, 1 core

Trial 1 took the gate drivers' share almost entirely out: its packet part, 0.764%, is what the sinks (0.688%), the
cascode switch at 2 um (about 0.29%) and the clock buffer (0.152%) leave together. Trial 3 moved the spread by only
0.12% more, sample by sample, so the drivers are done. In trial 2 the packet doubled and the bench printed no
figure, because the sinks' channel charge, drawn from V_int through the cascode in every packet, grows with their
area. The sink can therefore not be grown without redesigning the packet, and a smaller width is the only trim it
takes. Two samples each gave 83.8 fC with trial 1, 82.1 fC with the sink 5.4 um long, 81.3 fC with it 5.6 um long,
and 80.4 fC with units 2.4 um wide, against 79.5 fC for the design before. The design after is trial 1 with sink
units 2.37 um wide, and its mean packet over the 100 samples at tt is 80.49 fC against 80.76 fC before.

What remains is the mirror, about 0.52% at tt, and the sinks, about 0.69%. The mirror already fills the quiet side
of the cell from y 37 um to 91 um, and halving its part needs four times its area. Its gm/ID cannot fall much
either, because the photodiode node's headroom at ss holds Vsg of M1 at 60 nA to about 1.37 V of the 1.52 V
allowed. Three standard deviations under 2.5% therefore need a redrawn floorplan for the mirror and a packet that
does not carry the sinks' channel charge, and that is left open.

The layout data in ``layout/ladcol_pixel.py`` follow the schematic (cascode switch, its drivers, the NAND and the
sink units). The wider cascode gate PMOS moved the quiet PMOS row, which put the reset complement's RSTB stub on
the mirror output's jumper at x 40 um, and LVS failed with the two nets joined. The jumper now rises at x 42.4 um,
and ``signoff run signoff/ladcol_pixel.toml --only drc,lvs`` passes both checks.

Cascode headroom
~~~~~~~~~~~~~~~~

The packet bench (``benches/blocks/dac_packet.sp``) now biases the DAC from the column's own bias block, so VCAS
and VBD come from the replica and the diode of ``ladcol_bias``. It prints the cascode switch's and the sink's Vds
above Vdsat in the middle of a packet at each held V_int, and repeats one packet with V_int at the bias block's
VRST, the bottom of the band. Each entry is one run of ``signoff sim benches/blocks/blocks.toml dac_packet
--corner C`` on the schematic, about 4.4 minutes on one core.

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - VRST
     - Cascode margin at VRST
     - Sink margin at VRST
     - Cascode margin at 0.60 V
     - Packet at 0.75 V
     - Spread over the band
     - Charge from VCAS
   * - before
     - tt
     - 0.682 V
     - 0.206 V
     - 0.178 V
     - 0.125 V
     - 81.39 fC
     - 0.573%
     - 17.8 fC
   * - before
     - ss
     - 0.714 V
     - 0.229 V
     - 0.208 V
     - 0.116 V
     - 80.65 fC
     - 0.730%
     - 18.5 fC
   * - after
     - tt
     - 0.682 V
     - 0.188 V
     - 0.228 V
     - 0.107 V
     - 81.11 fC
     - 0.459%
     - 20.7 fC
   * - after
     - ss
     - 0.714 V
     - 0.205 V
     - 0.261 V
     - 0.093 V
     - 80.92 fC
     - 0.628%
     - 21.4 fC

At ss the cascode switch keeps 0.205 V above Vdsat at VRST, more than the 0.1 V aimed at, so VCAS and the switch's
width were left as grown for matching. The wider switch needs less Vgs, which lifts the tail by about 30 mV: the
sink gains that much margin and the switch loses about 20 mV. At 0.60 V, below VRST, the margin at ss falls to
0.093 V. The spread over the band (0.60 V to 1.05 V) stays above the 0.3% block budget at both corners. VCAS gives
about 21 fC in each packet, the charge of the whole cascode gate node and not only of the switch's gate, so a
column with every row converting a one draws about 2.1 uA from the 30 uA replica branch.

The margins are printed only where the cascode gate stands above 80% of VCAS at the instant they are read, so a
reading outside the packet gives no margin. With ``tests/cases/benches/margin_after_packet.patch`` applied to a copy,
which reads them at 1.25 us after the packet has ended, ``signoff sim benches/blocks/blocks.toml dac_packet
--corner tt`` printed no margin at any level or at VRST (the gate at 6 nV), while the unpatched deck, run the same
way, gave the tt figures above again (0.188 V at VRST, 4.6 minutes).

After the growth, ``signoff sim signoff/ladcol.toml drift --corner ff`` gave 0.0027 nA of drift against the 0.1 nA
limit, and ``signoff sim signoff/ladcol.toml supply --corner tt,ss,ff`` gave a gain shift of 0.276% at tt, 0.323% at
ss and 0.193% at ff against 0.704%, 1.008% and 0.420% in the last CI run before it (schematic, one run each).

Row position
------------

``make row-position`` runs the column bench with 30 nA in rows 0 and 99 (row 98 at 4 nA) at tt and prints
N*(row 99) against N*(row 0), which should agree within 0.3%. Each entry below is one run of the row-position deck
or of a copy of it with one change, on the schematic at tt.

.. list-table::
   :header-rows: 1
   :widths: 60 15

   * - Variant
     - N* of row 99 against row 0
   * - Column bench as it stood, other rows' loads lumped at the far end
     - +0.60%
   * - Every rail at 1 mOhm a row
     - +0.69%
   * - Bias lines and COL at 1 Ohm
     - +0.027%
   * - VCAS line alone at 1 Ohm
     - +0.61%
   * - VBD line alone at 1 Ohm
     - +0.034%
   * - Loads and decoupling of VBD and VCAS split between the foot and the far end
     - -0.072%

The difference came from the VBD line. Row 0's packets were about 0.4% larger than row 99's, because each packet
kicks VBD through the sink's gate capacitance, and in the bench row 0 saw only the bias block's 10.8 pF at the foot
while rows 98 and 99 saw the other 97 rows' 39 pF of decoupling, all lumped at the far end. In the column those rows
lie along the whole line, 12 Ohm apart, so the foot is the stiffer end. The harness now puts 48 rows' sinks and
decoupling at the foot and 49 at the far end, which gives -0.072%. The first four variants ran with the mirror of
five 2 x 20 um segments, the last with the mirror of eight 3 x 18.75 um segments.

Model against transistors
-------------------------

The agreement row compares the channel model's N*(30 nA) over 128 cycles with one drawn pixel's, extracted, at the
same corner (``signoff sim signoff/ladcol.toml agreement --corner C``). The limit is 1.5%.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt
     - ss
     - ff
   * - 1
     - Model parameters from the block decks in ``benches/model`` with the blocks' estimated wire loads
     - 2.55%
     - 2.80%
     - 2.58%
   * - 2
     - Every estimated wire load in the pixel's block files rounded from the extraction (``make wire-loads``)
     - 0.33%
     - 0.82%
     - 0.56%

In attempt 1 the extracted pixel gives N* 47.345 at tt and the model 46.136. The model's packet is 83.2 fC, where the
pixel converts as if its packet were 81.1 fC. Reruns of the packet deck at tt on the same netlist, one wire load
removed at a time, placed the whole difference on the DAC's tail node.

.. list-table::
   :header-rows: 1

   * - Packet deck at tt
     - dV_pkt
     - C_int
     - Q_pkt
   * - As in attempt 1
     - 139.5 mV
     - 597 fF
     - 83.3 fC
   * - Without the 7 fF estimate on the tail node
     - 135.4 mV
     - 597 fF
     - 80.8 fC
   * - Without the 60 fF estimate on V_int
     - 155.1 mV
     - 537 fF
     - 83.2 fC

The packet is independent of C_int, as it should be, and carries 0.36 fC for each fF on the tail node. The pixel is
as sensitive. Two runs of the agreement's transistor deck at tt on the extracted pixel, outside the sign-off, gave:

.. list-table::
   :header-rows: 1

   * - Extracted pixel at tt
     - N*(30 nA)
     - Packet it converts as
   * - As extracted, 6.7 fF of wiring on the tail node
     - 47.345
     - 81.1 fC
   * - Tail node's extracted capacitors removed
     - 49.148
     - 78.1 fC
   * - 20 fF added on the tail node
     - 43.116
     - 89.1 fC

So the tail's wiring moves the packet in the pixel too, by about 0.45 fC a fF, and the estimate of 7 fF in the block
file stands. Without any tail wiring the deck reads 80.8 fC and the pixel converts as 78.1 fC, so about 2.7 fC (3%)
separates the two circuits before the wiring. The deck differs from the pixel in the drive of the DAC (EN from a
source through 500 Ohm, the hold stage's inputs from sources through 2 kOhm) and in the bias lines (the bias block's
10.8 pF straight on VBD and VCAS, against the lines' resistance and the pixel's own 400 fF). Which of these sets the
2.7 fC is not found yet, and the row stays open with the figures of attempt 1.

The figures of attempt 1 came from runs on 8 cores at d929726. A run of the same agreement deck at tt with the pixel's
schematic in place of its layout, and the model's decks on block files without any estimated wire load, gave 0.014%
(``build/sim/agreement/tt_schematic``). The model therefore follows the circuit it is given, and the difference lay
between the block files and the drawn pixel. ``layout/wire_loads.py`` sums the extracted capacitance on every net
that carries an estimate. 32 of the 35 nets differed by more than 20%, all of them logic nets whose estimates of 0.3
to 3 fF stood against 4 to 39 fF of extracted wiring (the DAC's gate nets 23 and 9.5 fF, EN 35 fF, STB 39 fF). Only
V_int, the mirror node and the DAC's tail matched. The tail node's charge is drawn through the cascode switch while
its gate rises and falls, so these edges set part of the packet.

In attempt 2 every estimate is the extracted total rounded to 0.5 fF, with the three largest couplings between nets
that swing apart (OUTP to OUTN, the hold stage's two nodes, and the DAC's two gate nets) kept as capacitors between
those nets. The packet deck then reads 81.4 fC at tt, against the 81.1 fC that the pixel converts with, and the row
is met at every corner (``signoff sim signoff/ladcol.toml agreement --corner C -j 1 --out
build/sim/agreement/attempt2_C``). The offset deck's ramp was widened at the same time to span -10 to +18 mV, since
the comparator's offset at ss grew to 7.8 mV with the heavier latch nodes, and its first latch, which starts from the
operating point's balanced outputs, is no longer read.

The clock buffer's delay resistor was shortened afterwards, and the comparator gained its output buffers and
latch-node reset (``doc/failures.rst``), which move the pixel and the model's offset deck alike. The CI run after
those changes, on a clean clone, gives 0.15% at tt, 0.11% at ss and 0.26% at ff, and the README's figures come
from it.

Mirror per current and dark current in the model
------------------------------------------------

The channel model first scaled every photocurrent by one mean mirror gain and used one mean Early voltage and V_0
for the whole band, so a mirror whose gain moves with current could pass every model row (``doc/failures.rst``).
The model now takes the gain, V_A and V_0 at the photodiode's own current from the mirror deck's band of 1 to 80 nA,
C_int is calibrated with the gain at the packet deck's photocurrent, and every photodiode can draw the kit diode's
dark current. A free-running dark row gives n_d over 64 frames of 512 cycles, and the bench prints the ratio errors
with dark current, corrected with n_d and uncorrected. Each run below is ``signoff sim signoff/ladcol.toml model
--corner C -j 1`` on the blocks' schematics, alone on the machine apart from one other ngspice run, and the time is
its wall time.

.. list-table::
   :header-rows: 1
   :widths: 8 32 12 12 12 12 12

   * - Corner
     - Model
     - 10-60 / 4-60
     - INL
     - dark 10-60 / 4-60, corrected
     - dark 10-60 / 4-60, uncorrected
     - time
   * - tt
     - one mean gain, V_A and V_0 (before the change)
     - 0% / 0.794%
     - 0.0228%
     -
     -
     - 2:18
   * - tt
     - per current, dark current 20.0 pA
     - 0% / 0.794%
     - 0.0114%
     - 0.164% / 1.253%
     - 0% / 0.794%
     - 2:18
   * - ss
     - per current, dark current 0.772 pA
     - 0.264% / 1.055%
     - 0.0130%
     - 0.264% / 1.055%
     - 0.264% / 1.055%
     - 2:38
   * - ff
     - per current, dark current 1.282 nA
     - 0.535% / 0.267%
     - 0.0146%
     - 0.535% / 0.267%
     - 9.948% / 29.581%
     - 2:19

Over 64 frames the dark row gave 8 ones in 33,024 cycles at tt (n_d 0.124), none at ss, and 516 at ff (n_d 8.000).
At ff every 512-cycle count with dark current lay exactly 8 above the count without it, from 25 and 33 at 4 nA to 374
and 382 at 60 nA, so the correction restores the plain figures. At tt n_d is below one count and moves no count, so
the subtraction alone raises the 4 nA figure from 0.794% to 1.253%. The packet and offset transients take about
75 s and 60 s of each run, and the Icarus runs of the dark row and the dark frames under a second.

The mirror_stack fault, applied to a copy of the sources with ``tests/planting.py`` and run at tt only, gave a gain of
6.72 at 4 nA rising to 8.58 at 60 nA, a 10 to 60 nA ratio error of 467.19% and a 4 nA one of 398.05% (2:24), so the
model_ratio_10_60 row still catches it.

The made-up mirror deck ``tests/cases/mirror_rising_gain.log``, with a gain rising from 0.95 at 4 nA to 1.05 at 60 nA,
gives ratio errors of 6.20% and 10.67% in the per-current model (``tests/test_model.py``), and 0.26% and 0.26% with an
INL of 0.016% in the model before the change, whose mean gain was 1.0137. The gain alone puts 4 nA 9.5% low; the
plain count at 4 nA (24 against 24.3) adds the rest of the 10.67%.

``signoff sim signoff/ladcol.toml agreement --corner tt -j 1`` with the per-current model first stopped after 3:24,
because the bench printed each parameter as a number and the band is a list (``doc/failures.rst``). After the fix it
gave N*(30 nA) of 47.842 for the extracted pixel and 47.348 for the model, 1.03% against 1.5% (3:09). The CI run
before the change gave 1.04% at tt. The agreement was not rerun at ss or ff then; the next clean-clone CI run, with
the dark row's cell drawn, gave 1.03%, 1.42% and 1.02% at tt, ss and ff.

Coupling onto the quiet nets of the drawn pixel
-----------------------------------------------

The drawn pixel's tracks were reordered so that the DAC's cascode gate drive (``gateb``, ``cgate``) runs beside the
reset lines, with VCAS and VRST between it and V_int and VDD between it and the mirror output. The table gives the
extracted coupling (``signoff extract signoff/ladcol_pixel.toml ladcol_pixel``, then ``layout/couplings.py``) from
each net that swings rail to rail, before the change and after it, in aF.

.. list-table::
   :header-rows: 1

   * - Quiet net
     - Net that swings
     - Before
     - After
   * - V_int
     - RST
     - 2277
     - 1417
   * - V_int
     - cgate
     - 629
     - 615
   * - V_int
     - RSTB
     - 146
     - 164
   * - V_int
     - gateb
     - 137
     - 121
   * - V_int
     - STB
     - 31
     - 31
   * - V_int
     - total
     - 3220
     - 2348
   * - M2's drain
     - gateb
     - 1510
     - 11
   * - M2's drain
     - RST
     - 563
     - 472
   * - M2's drain
     - RSTB
     - 519
     - 544
   * - M2's drain
     - cgate
     - 56
     - 6
   * - M2's drain
     - total
     - 2648
     - 1033
   * - PD
     - total
     - 6
     - 6

What remains on V_int and M2's drain is the switches' own wiring: the gates of the reset and frame switches (RST),
the steering switch (RSTB) and the cascode switch (cgate) beside their own V_int or mirror terminals. RST and RSTB
move once a frame, and cgate's charge is part of every packet alike. ``make wire-loads`` on the same extraction
finds none of the 41 estimated wire loads more than 20% from the extraction.

Column bench cost
-----------------

The column bench runs at tt, ss and ff in CI under a 40-minute time-out, and each run should finish within half of
it. Its cost is set by the decimator's 100 MHz slot clock more than by the three pixels. Every run below used one
ngspice thread. The first three are earlier runs on an 8-core Xeon at 2.0 GHz. The others were made on an 8-core
AMD EPYC (``nproc`` 8, ``lscpu`` model name "AMD EPYC"), two at a time beside up to three unrelated ngspice runs,
while the virtual machine lost up to a fifth of its time to steal. Their CPU time (user and system) is the figure to
compare, and their wall time is an upper bound. The reference at tt is the bench of main run directly with ngspice.
Every other EPYC run is a ``signoff sim`` run, whose time includes the pixel's extraction and LVS (a few seconds).

.. list-table::
   :header-rows: 1
   :widths: 36 7 9 9 11 10 18

   * - Bench
     - corner
     - wall
     - CPU
     - time points
     - time reversals
     - verdict
   * - Slot clock from a d_osc source with an analog copy (main), under CI's load, Xeon
     - tt
     - over 40 min
     - not recorded
     - none written
     - not recorded
     - timed out
   * - The same without the analog copy, alone, Xeon
     - tt
     - 23 min
     - not recorded
     - not recorded
     - 287
     - void
   * - No decimator and no slot clock, alone, Xeon
     - tt
     - 16 min
     - not recorded
     - 44,749
     - none
     - no count check
   * - Reference: the bench of main, EPYC
     - tt
     - 20:54
     - 17.4 min
     - 162,328
     - none
     - all rows met
   * - Reference: the bench of main, EPYC
     - ff
     - 15:14
     - 15.1 min
     - 160,888
     - none
     - all rows met
   * - 1: slot clock inside the co-simulation, time points 50 ps after the slot clock edges where outputs change
     - tt
     - 14:27
     - 11.1 min
     - 70,119
     - none
     - all rows met
   * - 1, the same
     - ss
     - 11:28
     - 11.3 min
     - 69,950
     - none
     - all rows met
   * - 1, the same
     - ff
     - 8:23
     - 8.3 min
     - 69,357
     - 2
     - void
   * - 2: the sampled column bit shown only in slots 0, 98 and 99
     - tt
     - 9:05
     - 9.0 min
     - 70,119
     - none
     - all rows met
   * - 2, the same
     - ss
     - 9:56
     - 9.8 min
     - 69,950
     - none
     - all rows met
   * - 2, the same
     - ff
     - 9:04
     - 9.0 min
     - 68,946
     - none
     - all rows met

The change is kept only if every locked figure moves by less than 0.02% from the reference and the new bench prints
no time reversal. The reference and attempt 1 at tt were run side by side in separate run folders. Attempt 1 met the
figures at tt, but at ff the Icarus shim reported two time reversals, both at a slot-39 edge, where the decimator's
sampled bit changed because the floating column line leaked through the receiver's threshold
(``doc/failures.rst``). Attempt 2 shows that bit only in the converting rows' slots, and gave the same time points
and figures as attempt 1 at tt:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - reference
     - attempts 1 and 2
     - move
   * - N*(60)/N*(10)
     - 6.00180
     - 6.00163
     - -0.003%
   * - N*(4)/N*(60)
     - 0.0666705
     - 0.0666763
     - +0.009%
   * - count errors
     - 0
     - 0
     - none
   * - full scale
     - 80.6747 nA
     - 80.6716 nA
     - -0.004%
   * - supply current per channel
     - 5.44619 uA
     - 5.44634 uA
     - +0.003%

The reference was also run at ff, through ``signoff sim``, beside attempt 2 at ss. Attempt 2 at ff against it:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at ff
     - reference
     - attempt 2
     - move
   * - N*(60)/N*(10)
     - 5.98921
     - 5.98894
     - -0.005%
   * - N*(4)/N*(60)
     - 0.0668433
     - 0.0668454
     - +0.003%
   * - count errors
     - 0
     - 0
     - none
   * - full scale
     - 82.2155 nA
     - 82.2175 nA
     - +0.002%
   * - supply current per channel
     - 6.24180 uA
     - 6.24198 uA
     - +0.003%

Every row's packet count agreed with the column line and the decimator in every run that gave figures (95, 6 and 16
packets in rows 0, 98 and 99 at tt), and the new bench found each row's V_int inside its band at every sample point.
The two tt runs of the new bench differ by 2.1 CPU minutes with the same time points, which is the spread of this
machine's load.

The drawn pixel's own bench, two extracted pixels alone on the bias block and the reset driver, was run once at each
corner with ``signoff sim signoff/ladcol_pixel.toml pixel``. Its time-out is 20 minutes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - corner
     - wall
     - CPU
     - N*(4)/N*(60)
   * - tt
     - 3:00
     - 3.0 min
     - 0.066789
   * - ss
     - 2:29
     - 2.5 min
     - 0.066730
   * - ff
     - 2:54
     - 2.9 min
     - 0.066858

At ss both pixels converted through the whole frame (95 and 6 packets, the packet charge matching the input charge),
V_int of both lay inside its band at every sample point and between 0.667 V and 0.967 V through the frame, and
PIX_RST fell at 2.998 us and rose again after the spare cycle.

Dark bench
----------

The dark bench (``benches/dark.sp``, ``python3 -m ladcol.dark_bench``) runs three schematic core pixels on the
column's bias, bias lines and other rows' loads over one 128-cycle frame: the covered dark pixel, never reset, a
4 nA pixel with the kit's photodiode, and a 4 nA pixel with the column bench's photodiode of no dark current. Its
rows are the dark pixel's current from its N* against its diode's, in units of 2% + 2 pA (at most 1), and the 4 nA
pixel's N* less the dark pixel's against the dark-free pixel's (at most 1%). The cost aimed at is a third of a
column run, under 3 CPU minutes a corner. Each entry is one run of ``signoff sim signoff/ladcol.toml dark --corner
C`` on the schematic, two at a time on the 8-core AMD EPYC beside unrelated runs, so the CPU times carry the
machine's load. Figures in parentheses were taken from the waveforms with the measurement's checks turned off.

.. list-table::
   :header-rows: 1
   :widths: 5 39 8 10 12 12 14

   * - Run
     - Change before the run
     - Corner
     - CPU
     - Dark estimate error
     - Corrected error
     - Result
   * - 1
     - First deck: dark pixel in row 0 on the foot's bias lines, V_int from 0.70 V, 5 ns step limit, gmin 1e-15
     - tt
     - 3.6 min
     - (0.055)
     - (0.09%)
     - over the cost, diode read from its ammeter's mean
   * - 2
     - Dark pixel in row 97 beside the others, on the far bias lines, V_int from 0.74 V, 20 ns step limit. PD
       within 0.1 mV of its operating point, and PD's move on 20 pF within a tenth of the tolerance's charge
     - tt, ff
     - 2.6 min, 2.6 min
     - (0.042, 0.32)
     - (0.091%, 0.16%)
     - refused, PD moved 2.5 uV at tt and 22 uV at ff
   * - 3
     - Mirror judged on Vsg, within 0.25 mV of its operating point, and PD's move on 17 pF within a quarter of the
       tolerance's charge
     - tt, ss
     - 3.2 min, 3.2 min
     - 0.043 at tt
     - 0.092% at tt
     - ss refused, dark V_int 0.619 V at the first sample
   * - 4
     - Dark V_int from 0.85 V, above VREF
     - ss, ff
     - 3.0 min, 3.0 min
     - 0.063 at ff
     - 0.0001% at ff
     - ss refused, dark V_int 0.610 V
   * - 5
     - Dark V_int from 0.68 V, its latch and hold stage started on a 0
     - ss, tt
     - 3.3 min, 3.4 min
     - 0.064, 0.043
     - 0.176%, 0.092%
     - met
   * - 6
     - 50 ns step limit
     - tt, ss, ff
     - 2.6 min, 2.5 min, 2.6 min
     - 0.053, 0.064, 0.028
     - 0.096%, 0.257%, 0.033%
     - met, kept

Run 1 took its dark current from the mean of the diode's ammeter over the frame, 3.6 pA against the 20.0 pA of the
operating point, because the ammeter carries the junction's displacement spikes at every rail bounce. The diode's
current is now read at the operating point, and the mirror is checked for staying there (``doc/failures.rst``).
Run 1 also lost a packet from the dark pixel in its first pulse, before the frame, which runs 3 to 5 traced to the
bit that the operating point leaves in a pixel that is never reset.

In run 2 every PD moved about -90 uV in the first microsecond, the same in all three pixels. The operating point
carries the pixels' static supply currents, and the switching currents of the running pixels shift the rails' mean
within a cycle. The lit pixels then settle back with their own time constant (about 140 us at 4 nA, so 35 uV to
70 uV over the frame), the dark pixel at ff with about 0.5 ms (22 uV) and at tt and ss hardly at all. The bench now
judges the mirror on its Vsg, which carries the rail shift as well (at most 135 uV from its operating point, at ff),
and judges PD's move on the 17 pF of PD with the gates. The two lit pixels settle alike, so that share cancels in the
corrected figure, and they are allowed half of its 1% limit in PD's charge, where the dark pixel is allowed a
quarter of its own tolerance. In run 6 the largest use of those allowances is 46% for the lit pixels (69 uV at ff) and
41% for the dark pixel (1.9 uV at tt).

The step limit was compared on the same deck at tt, with ngspice run directly, two at a time:

.. list-table::
   :header-rows: 1

   * - Step limit
     - CPU
     - Time points
     - N*(4 nA, no dark current)
     - Dark estimate error
     - Corrected error
   * - 5 ns
     - 4.2 min
     - 48,774
     - 6.23855
     - 0.064
     - 0.095%
   * - 20 ns
     - 3.4 min (run 5)
     - 29,589
     - 6.24209
     - 0.043
     - 0.092%
   * - 50 ns
     - 2.9 min
     - 26,040
     - 6.24304
     - 0.053
     - 0.096%

Between the pulses V_int only ramps, so the 50 ns limit moves N* by 0.07% against 5 ns and leaves both figures
within 0.02 of their 5 ns values. In run 6 the 50 ns limit moved the ss corrected error from 0.176% to 0.257%,
because the dark-free pixel's N* fell by 0.08%. At ss the two lit pixels differ by 0.28% before the correction,
of which the dark current accounts for only 0.02%. The rest has not been traced. The dark current of the kit's
diode at the dark pixel's PD is 20.0 pA at tt, 0.773 pA at ss and 1282 pA at ff, and at ff the uncorrected 4 nA
count reads 32.0% high.

``tests/test_dark_refusal.py`` applies ``tests/faults/dark_reset_pulsed.patch``, which drives the dark pixel's reset
line with the frame's PIX_RST, and requires the bench at tt to stop with "the dark pixel was reset" and print no
figure (2.7 minutes on one core). ``tests/test_dark_bench.py`` checks the measurement on synthetic runs, with a dark
pixel of no packets and of two, and its refusals.

Bias for four columns
---------------------

The bias block now feeds four columns. Each entry is one run of ``signoff sim signoff/ladcol.toml bias --corner
ss`` (schematic, 1.62 V, 0 C). The bench dumps four columns of 100 integrators into VRST through their reset
switches for the two reset cycles and compares V_int at PIX_RST's fall with VRST at rest. The row's limit is 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Change before the run
     - charge a column
     - V_int at release
   * - 1
     - VRST tail and follower doubled to 32 units, 64 uA, integrators starting at 1.05 V
     - 21.9 pC
     - 1.90 mV
   * - 2
     - 40 units, 80 uA
     - 21.9 pC
     - 0.11 mV
   * - 3
     - integrators starting at 1.10 V, so that each column carries at least 24 pC
     - 25.1 pC
     - 0.40 mV

In run 1 the tail slewed VRST down at 0.28 V/us for about 1.4 us, and the follower's own settling, with a time
constant of about 0.19 us on 230 pF, left 1.9 mV at the release. Sixty-four microamps take the charge in time, but
not the settling after it, so the tail has forty units. Run 3 gives 0.047 mV at tt and 0.074 mV at ff. The VCAS
branch grew fourfold to 120 uA, which keeps its level within 5 mV of the one-column branch and its shift under four
columns of ones (8.4 uA) at 40 mV at ss, the same 7% load as one column had. The bias now draws 199 uA at ss.
The bench first gave each column its own reset driver. It now drives the four columns' reset lines from one driver,
as the column bench does, and gives 0.43 mV at ss, 0.047 mV at tt and 0.074 mV at ff.

Decimator flow at four columns
------------------------------

At four columns the decimator holds four circulating count registers and four result copies of 100 words of 13
bits each. Each entry below is one run of ``NUM_CORES=3 python3 flow/run.py``, the stock OpenROAD flow of ``make
flow`` outside the sign-off, on the 8-core AMD EPYC shared with two other jobs. Wall time is that of the whole
script and CPU time its user time. The flip-flops are counted in the final netlist. The one-column decimator took
8.5 minutes inside the last CI run with 2,846 flip-flops, and CI can give the flow about 20 minutes beside the
column's simulations. Every finished run closed with no routing violation at a 10 ns clock and 5% derates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 8 10 14 14

   * - Run
     - Change
     - Wall
     - CPU
     - Flip-flops
     - Setup slack, slow and fast
     - Hold slack, slow and fast
   * - 1
     - The one-column store four times, the result copy with an asynchronous reset; CORE_UTILIZATION 40,
       PLACE_DENSITY 0.55
     - 30.9 min
     - 79 min
     - 10,793
     - 0.42 ns, 6.21 ns
     - 0.34 ns, 0.09 ns
   * - 2
     - Result copy without reset, so that each bit is one enable flip-flop, and the read port held at 0 until
       the first copy
     - 21.6 min
     - 54 min
     - 10,794
     - 0.37 ns, 6.16 ns
     - 0.36 ns, 0.09 ns
   * - 3
     - Run 2 at CORE_UTILIZATION 55, PLACE_DENSITY 0.65
     - stopped at 18.3 min
     - not recorded
     - 10,794
     - none
     - none
   * - 4
     - Run 2 at CORE_UTILIZATION 30, PLACE_DENSITY 0.45
     - stopped at 24.4 min
     - not recorded
     - 10,794
     - none
     - none

In run 1 synthesis gave 31,854 cells, of which 16,499 were NAND gates: Yosys built the load enable of each of the
5,200 result bits, which could not use an enable flip-flop with its reset, from three of them. Routing took 20.5 of
the 31 minutes. Without the reset each result bit maps onto one ``sky130_fd_sc_hd__edfxtp_1`` and synthesis gives
14,630 cells, so run 2 routed in 15.2 minutes. The read port shows 0 before the first copy, as the reset store did.
The setup path at the slow corner runs into the dark accumulators in both runs, and the worst hold slack at the fast
corner sits on the circulating registers, whose stages feed each other directly and drew about 1,600 hold buffers
in CTS.

Of run 2's 21.6 minutes, detailed routing took 7.9 and the post-route antenna repair 7.3. The stock flow repairs
the few antenna violations left after detailed routing (4, then 1, in run 2) by routing the design again, with a
pin access of 1.7 minutes each time. Runs 3 and 4 changed only the floorplan and were stopped once they could no
longer beat run 2. At 55% the first detailed route took 584 s against 473 s, with 11 antenna violations after it. At
30% it took 445 s, but the longer wires left 11 antenna violations and three repair passes. The floorplan stays at
40% and 0.55, where routing uses 16% of the global routing resources and the final cell area is 49% of the core.

Latches (``sky130_fd_sc_hd__dlxtp_1``) behind one clock gate would halve the result copy's area but not its cell
count, and were not tried. A latch open while sclk is high after the copy edge takes the circulating register's
words as they move at that edge, a zero-cycle path that STA times against the next opening and the previous
closing, so each of the 5,200 bits would need a timing exception. A latch open in the low phase closes at the edge
that moves the register, a hold race behind the gate's own delay.

Two-column bench
----------------

The ``column`` bench now simulates column B beside column A (``doc/datasheet.rst``, Neighbouring columns). Its cost
was aimed at no more than a fifth over the one-column bench, 9.0 to 9.8 CPU minutes a corner. Each run below is
``signoff sim signoff/ladcol.toml column --corner C -j 1`` on the extracted pixel, on the 8-core AMD EPYC, which
other worktrees' runs loaded to between about 1 and 4.5, so the CPU times carry the machine's load. The reference is
the one-column bench of main run the same way, alone and beside runs 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 5 41 10 12 32

   * - Run
     - Bench
     - CPU
     - Time points
     - Figures
   * - ref.
     - One-column bench of main
     - 9.0 min alone and beside run 2, 7.7 min beside run 3
     - 70,524
     - N*(60)/N*(10) 6.00823, N*(4)/N*(60) 0.0666836, full scale 80.21 nA, 5.315 uA a channel
   * - 1
     - Column B with its clock buffers and drivers in rows 0, 98 and 99, B's and the two other columns' loads as kit
       devices like A's, decimator still counting A alone
     - 13.4 min
     - 81,451
     - 6.01235, 0.0665528, 80.16 nA, 5.307 uA
   * - 2
     - B's and the two other columns' gate loads as capacitors, decimator counting both columns, B's reads and the
       stop in counted cycle 2
     - 14.0 min
     - 81,609
     - 6.01237, 0.0665552, 80.15 nA, 5.307 uA; count errors 0 in A and in B
   * - 2, ss
     - The same at ss, alone
     - 17.0 min
     - 82,164
     - 6.01577, 0.0664645, 79.89 nA, 5.230 uA; count errors 0 in A and in B
   * - 2, ff
     - The same at ff, alone, with the machine's load down to about 1.5
     - 11.9 min
     - 80,265
     - 6.0117, 0.0665886, 81.08 nA, 6.356 uA; count errors 0 in A and in B
   * - 2, tt
     - The same at tt again, beside nothing but run 2 at ff
     - 12.4 min
     - 81,609
     - the same as at tt before
   * - 3
     - Run 2's bench with a 10 ns step limit in place of 5 ns
     - 13.6 min
     - 68,891
     - 6.01244, 0.0665506, 80.15 nA, 5.307 uA; count errors 0 in A and in B

Run 2 costs 1.56 times the reference that ran beside it, and 1.6 times the reference of a lighter load, so the aim
is not met. Run 3 was not kept, although it moved the ratios by 0.007% at most. Against the one-column bench, column
A's N*(60)/N*(10) rose by 0.07% and N*(4)/N*(60) fell by 0.19%. VRST now takes the integrators of four columns at
the first reset, and with the present bias block it still sits about 1 mV high at the release (4.3 mV of excursion
over the frame against 1.2 mV), which starts every V_int 1 mV higher. The frame's N* carries that start.

To find the cost, 20 us of the bench at tt were run with ngspice directly, with the sign-off's settings and
``rusage all``:

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 12 16

   * - Deck
     - Newton iterations
     - Time points
     - Equations
     - CPU
   * - One-column bench
     - 39,844
     - 10,092
     - 2,968
     - 69 s
   * - Run 1's bench
     - 47,229
     - 11,661
     - 3,704
     - 105 s beside it
   * - Run 1's bench with B's bits low in every cycle
     - not recorded
     - 11,549
     - 3,704
     - 104 s
   * - Run 2's bench
     - 47,032
     - 11,653
     - 3,507
     - 108 s
   * - Run 2's bench with a 10 ns step limit
     - 43,646
     - 9,823
     - 3,507
     - not comparable, machine busier
   * - Run 1's bench with the KLU solver
     - not recorded
     - 11,660
     - 3,704
     - 87 s

The added cost follows B's six cells. They switch in every cycle in A's slots whether or not B's line swings (B held
low cost the same), they add 78 time points a cycle in slots 98, 99 and 0, where the pixels' own edges already set
small steps, and with their devices' internal nodes they add 18% of equations. Static loads cost little, because
ngspice skips a device whose voltages have not moved, so the gate loads made capacitors in run 2 saved no
measurable time. They are kept, since they take 197 equations out. The 10 ns step limit took 16% of the time
points and 7% of the iterations out, yet run 3 took longer than run 2, each of its steps needing more work.
KLU ran the two-column bench in 87 s, but the one-column deck with KLU had not finished after 4.5 CPU minutes and was
stopped, so the solver was not changed. The bench cannot shed B's real cells, which it exists to show, so the cost
stands at 1.5 to 1.6 times the one-column bench: 12 to 17 CPU minutes a corner, about 15 more CPU minutes a CI run,
and an estimated 19 minutes of wall time for one column run in CI against its 40-minute time-out.

With the bias block sized for four columns, as forty follower units, forty tail units and twenty-four VCAS copies
written out one instance each, the bench took 15.8 CPU minutes at tt alone on the idle machine (6.0136 and
0.066505, count errors 0 in A and in B). The bias block's repeated units then became one instance each with a
multiplier, which leaves 23 instances in the block and every figure unchanged to five digits, and the same run took
11.8 CPU minutes (708 s) alone, 1.31 times the one-column reference of 9.0 minutes. The units' mismatch is now one
draw for each group, which is pessimistic and moves every pixel's bias alike.

The planted case ``tests/cases/benches/neighbour_row99_high.patch`` drives B's row 99 high. The deck then stops in
counted cycle 2 with "column B's line did not swing" and no figure, and ``tests/test_neighbour_refusal.py`` runs it
on a copy in about a minute.

CI time at four columns
-----------------------

Each entry is one run of ``.ci/run`` on a clean clone with an empty HOME on the 8-core AMD EPYC, with the two-column
bench, the four-column decimator and its flow, and the bias for four columns. Both gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 8 44 12 12 24

   * - Run
     - Change before the run
     - Wall
     - CPU
     - Flow bench in the column's rows
   * - 1
     - drawn pixel's configuration on two jobs, the column's on six
     - 32.0 min
     - 161 min
     - 5.9 to 25.0 min
   * - 2
     - drawn pixel's configuration on one job, the column's on seven
     - 31.2 min
     - 164 min
     - 4.3 to 23.9 min

The column runs ended at 17.7 minutes of the column's rows in both, so the flow bench sets the run's length. The
sign-off starts the flow after the benches of the rows listed before the flow's in the limits file, and the flow
itself takes 19 to 20 minutes beside the column runs.

