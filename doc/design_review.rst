Design review findings
======================

The plan of the column was read against the specification by reviewers who had no part in it, and a second
reading of the plan added cases C1 to C3. Each finding below is kept with its failing case, its severity, the
fix taken, and the test or run that covers it. A finding whose covering part is not built yet names that part,
and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DAC sinks switched at the gate from the shared VBD line draw 42 to 75 fC a packet, so VBD dips and
       consecutive rows get packets 3 to 13% low.
     - serious
     - Sink gates stay on VBD. The packet is switched by a cascode whose gate swings between VSS and VCAS
       (``ladcol_dac``).
     - ``column`` bench: nstar rows, ``full_scale_tt``, and the printed ``vbd_excursion_mv`` and
       ``vcas_excursion_mv``.
   * - R2
     - The column bench gave the other 97 rows only their column drivers, so the shared lines saw 3% of
       their real load.
     - serious
     - The ``column`` bench hangs the other 97 rows' loads on COL, PIX_RST, VRST, VREF, VBN, VBD, VCAS and
       the rails as kit devices with ``m=97`` at row 49. The latches' switched kickback on VREF and the
       cascode drivers' switched charge on VCAS are lumped as static loads.
     - ``benches/column.sp``, read at each review.
   * - R3
     - During reset every M2 sourced its photocurrent into VRST, lifting VRST and VREF by tens of mV.
     - serious
     - M2 is steered to VSS in reset (``ladcol_integrator``). VRST comes from its own follower at 32 uA
       (``ladcol_bias``).
     - ``column`` bench: ``vrst_excursion_mv`` and ``vint_start_<row>``. The overrange run at ss, with 100 nA
       in row 0 for one frame, leaves rows 98 and 99 within 0.02% (``doc/crossings.rst``).
   * - R4
     - After power-up the photodiode node settles with a time constant of about 150 us at 4 nA, so the first
       frames read high.
     - serious
     - The decimator holds ``settled`` low for frames that start less than ``SETTLE_CYCLES`` (4700) cycles
       after reset.
     - Power-up bench (``make powerup``, ``doc/powerup.rst``). The ``logic`` bench checks ``settled`` on both
       sides of the settling delay.
   * - R5
     - Mirror devices longer than 20.2 um have no model bin.
     - serious
     - Each mirror device is a stack of segments of at most 20 um (now eight 3 um by 18.75 um segments, R15).
     - Every bench runs. ``benches/blocks/integrator.sp`` measures the stack's output resistance.
   * - R6
     - With VREF at 0.8 V and a 0.2 V packet the band top reaches 1.2 V, above M2's limit at ss.
     - serious
     - C_int is one 16 um by 16 um MIM, 522 fF at tt, VREF 0.75 V and VRST 0.675 V.
     - ``column`` bench prints each row's integrator range. ``make crossings-column`` runs full scale at ss
       (80.05 nA on the drawn pixel, ``doc/crossings.rst``).
   * - R7
     - From 4 to 60 nA the mirror's Vsd difference moves about 0.4 V, a 1.1% gain error.
     - serious
     - Both ratio rows are budgeted. The stack's output resistance is measured.
     - ``benches/blocks/integrator.sp`` and the nstar rows.
   * - R8
     - Passing VBD to a sink gate at each pulse made the packet depend on the supply by 5 to 7%.
     - serious
     - With R1's fix no analog level is passed at a pulse.
     - ``supply`` bench, ``supply_sensitivity`` at three processes.
   * - R9
     - A reset switch drawn at minimum length cannot fail the drift row, so it is no planted fault.
     - serious
     - The leakage fault is to be planted in the DAC's cascode switch. A minimum-length cascode (W 1 um,
       L 0.15 um) leaked only 5.5 pA at ff in the drift bench, so that slip cannot fail the drift row either,
       and the fault must be chosen again.
     - ``drift`` bench. The planted fault (R16) is not caught and stands in ``signoff/pending``.
   * - R10
     - The CI time budget left out the planted faults and the bias-line loads.
     - minor
     - The model and the agreement are separate short benches, so the model's planted fault reruns only the
       model bench. The column run and the whole CI run are timed and the times are recorded in the README.
     - CI log.
   * - R11
     - A sink referenced to the foot sees the rail drop along 100 rows, so the far row's packet is high.
     - serious
     - Sinks and the VBD diode sit on DGND, which carries only packet current. DGND is 10 um of metal 4.
     - ``column`` bench with rail resistance per row, and converting rows at 0, 98 and 99.
   * - C1
     - PIX_RST rising before row 99's last N* sample reads VRST as the residue and hides a 3% ratio error.
     - serious
     - The decimator holds PIX_RST low through cycle c+F+1 and raises it at the last slot clock of that
       cycle. The N* measurement fails when PIX_RST is high at either sample point.
     - ``tests/test_column.py`` (reset high at a sample point must fail) and the ``column`` bench.
   * - C2
     - With every converting pixel at the far end, the row-position error cancels in both ratios.
     - serious
     - The 60 nA pixel is in row 0 at the foot, the 4 and 10 nA pixels in rows 98 and 99.
     - ``column`` bench, both nstar rows.
   * - C3
     - Settling measured from PD at 0 V is fast. After a long dark period PD sits high, and a light step to
       4 nA settles in about 1 ms, so a frame flagged settled can read more than 10% low.
     - serious
     - The settled delay and the datasheet's settling time must come from the dark-to-light case, and the
       logic must be reset after a change of light.
     - Power-up bench, long-dark case (``doc/powerup.rst``), which sets ``SETTLE_CYCLES``.

Review of the first column
--------------------------

The first column was run as landed, with two variants of the column bench at tt (rails at 1 mOhm a row, and bias
lines and COL at 1 Ohm), and the plan was then revised and read again. R12 to R16 come from those runs, R17 to R22
from the reading of the revised plan, and N1 to N3 were found while the repairs were made.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With the rails at 0.1, 0.16 and 0.5 Ohm a row, N*(4 nA) read 2.3% and N*(10 nA) 1.3% higher than with
       ideal rails, from the pixels' own switching current. Bench variants with one rail at a time ideal put
       most of it on VDD and the rest on VSS (``doc/attempts.rst``).
     - serious
     - The clock buffer, the comparator's track stage and latch, the hold stage and the column driver run from
       their own rails VDDS and VSSS. The mirror, C_int, the preamp and the reset switch stay on VDD and VSS,
       which get 420 fF of MOS decoupling in every pixel. Every NMOS body stays on VSS.
     - ``column`` bench at tt, ss and ff with every rail's resistance; the ideal-rail run and the
       ``row-position`` make target, both recorded in ``doc/attempts.rst``.
   * - R13
     - With the bias lines at 1.2 kOhm, VCAS sagged about 6 mV at each far packet and row 0's dV_pkt was 0.85%
       larger than the far rows'.
     - serious
     - VCAS and VBD have 400 fF of MIM in every pixel. The column bench had lumped the other rows' 39 pF of it
       at the far end, which left row 0's packets 0.4% larger than the far rows'. It now splits those loads
       between the foot and the far end, and rows 0 and 99 at 30 nA agree within 0.10% at tt.
     - ``column`` bench: ``vcas_excursion_mv``, ``vbd_excursion_mv`` and each row's ``qpkt_fc``; ``make
       row-position``, recorded in ``doc/attempts.rst``.
   * - R14
     - The packet moved from 80.1 to 81.7 fC between 1.62 and 1.98 V, a 1.9% gain shift, through the bias
       block's PMOS copies.
     - serious
     - IREF feeds the sink diode directly. The copies that remain are L = 8 um.
     - ``supply`` bench at tt, ss and ff.
   * - R15
     - The 20 match samples had an rms of 1.05%, so three sigma was above 3%.
     - serious
     - Growing the sink or the cascode switch did not help, because the sink's channel charge grows with its
       area. With V_int held at 0.9 V, three sigma was 3.07% at tt, 3.27% at ss and 2.87% at ff, and the
       mirror's part was the larger one. Each mirror device is now eight 3 um by 18.75 um segments (450 um2),
       which gives 2.48%, 2.70% and 2.36% (``doc/attempts.rst``). The README gives the rms of the 20 samples.
       With the wire loads later rounded from the extraction, the CI run gave 3.10% at tt. R26 replaces these
       figures with 100 samples a corner, and ``match_three_sigma`` stands in ``signoff/pending``.
     - ``match`` bench, ``channel_match`` at every corner.
   * - R16
     - A minimum-length cascode switch leaked 5.5 pA at ff and cannot fail the drift row as a planted fault.
     - serious
     - The planted slip becomes the cascode switch drawn as nfet_01v8_lvt. It is not caught either: the drift
       bench reads 0.0107 nA at ff with it (0.0010 nA without, ``make test``), and 0.043 nA with the lvt switch at
       L = 0.15 um, against the 0.1 nA limit. The fault stays open in ``signoff/pending``.
     - Replaced by R24: the drift fault is now the cascode switch gated from VCAS.
   * - R17
     - Dropping the estimated wire loads from the block files would strip them from the block benches too.
     - serious
     - The wire loads stay in the block files. ``layout/lvs_netlist.py`` writes the LVS schematic without them.
       The extraction gave V_int 60 fF and the DAC's cascode source 6.7 fF, against estimates of 0 and 1 fF, so
       both estimates took the extracted values. The logic nets' estimates were later found to be a fifth to a
       fiftieth of their extracted wiring, and every estimate is now rounded from the extraction.
     - LVS in ``signoff/ladcol_pixel.toml``, ``make wire-loads`` (every estimated net within 20% of the
       extraction), and the ``agreement`` bench, met at every corner (``doc/attempts.rst``).
   * - R18
     - A stacked PMOS cascode of the bias copies needs about 2.5 V at ss, 1.62 V, 0 C.
     - serious
     - The copies leave the sink's path. The PMOS diode and its copies are 16 um by 8 um, with Vsg near
       1.19 V at ss, 1.62 V, 0 C.
     - ``benches/blocks/bias.sp`` prints each copy's margin above Vdsat.
   * - R19
     - The ratio budget's totals exceeded the half-tolerance target.
     - serious
     - The budget was rebuilt from measured terms, with an extraction line.
     - ``column`` bench and the ``pixel`` bench at every corner.
   * - R20
     - A power-up bench of the whole pixel for a few milliseconds would take over an hour.
     - serious
     - The power-up bench runs the integrator alone.
     - ``benches/blocks/powerup.sp`` (``make powerup``), recorded in ``doc/powerup.rst``.
   * - R21
     - A second ground with its own body taps is one node with VSS in the substrate, so the bench would show an
       isolation the silicon lacks.
     - serious
     - VSSS and DGND carry sources only. Every NMOS body and every substrate tap is on VSS.
     - LVS in ``signoff/ladcol_pixel.toml``.
   * - R22
     - The matching budget's root sum is 1.22%, not 1%.
     - minor
     - The measured rms stands (R15).
     - ``match`` bench.
   * - N1
     - Each packet takes about 5 fC of gate charge from VCAS for good. On the 3 uA VCAS branch a bright column
       (0.3 uA) moved VCAS by 51 mV and every packet by several percent, and the column bench's lumped rows
       drew none of it.
     - serious
     - The VCAS branch runs at 30 uA, which holds the shift to 5.4 mV at tt.
     - ``benches/blocks/bias.sp`` prints ``vcas_load_shift_mv``.
   * - N2
     - VCAS moves 12 mV between 1.62 and 1.98 V at tt, above the 3 mV of the plan, because the copies'
       currents still follow their Vsd. A low-voltage cascode brought this to 5 mV with 0.05 V of margin at ss.
     - minor
     - No cascode. A run with 12 mV more on VCAS at the high supply showed 0.019 fC a millivolt, not the
       0.07 fC of the plan, so VCAS adds about 0.3% and the supply bench shows at most 0.13% in all.
     - ``supply`` bench at tt, ss and ff.
   * - N3
     - The sink diode as two series units read 7% high, because the upper unit's source sits above its body.
     - minor
     - The diode is one sink unit lengthened to 10.6 um, which trims the packet to 80 fC at tt.
     - ``supply`` and ``column`` benches (packet and full scale).


Third review: benches that can fail, and the drawn pixel's wiring
-----------------------------------------------------------------

The landed column, its benches, the layout script and the model were read again, and the drift bench was run at
ff with one sink's drain moved onto V_int. The findings that concern the benches and the layout are below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - A 2 uA path into V_int passed the drift bench at ff as 3.3e-5 nA, because V_int was already empty when the
       slope window opened and nothing checked where it sat. The slope was scaled by C_int alone (12% low), and
       sources stood in for the comparator, EN and RSTB.
     - serious
     - The drift bench runs two ``ladcol_pixel_core`` instances, clocked, from the release of the column's reset
       driver. It prints no figure if V_int leaves VRST - 20 mV to VREF + 20 mV after release, if PD did not start
       at VDD or if PIX_RST did not fall. A known 50 pA into the second pixel's V_int gives the whole capacitance
       on V_int in the same run.
     - ``drift`` row at ff. ``make drift-leak`` runs the bench with 2 uA drawn from V_int and gives no figure.
   * - R24
     - The drift fault (the cascode switch drawn as ``nfet_01v8_lvt``) gave 0.0107 nA at ff against the 0.1 nA
       limit, because that switch alone sees Vgs = 0 and leaks about 12 pA.
     - serious
     - The fault is now a wrong net, the cascode switch's gate on VCAS instead of its driver's output
       (``tests/faults/cascode_vcas.patch``). The switch stays on and V_int leaves its band within the first
       cycle.
     - ``tests/test_drift_fault.py``, which applies the patch to a copy and requires the drift bench at ff to
       print no figure. The ``cascode_gate`` fault on the ``zero_input_drift`` row stays open in
       ``signoff/pending``, because signoff does not count a row without a figure as a catch.
   * - R25
     - The match and supply benches instantiated the blocks, so the pixel's loads on EN, STB and BIT and its
       decoupling of VBD and VCAS were missing from both rows.
     - serious
     - Both benches instantiate ``ladcol_pixel_core`` with V_int held through its test port, with the column's
       reset driver, a loaded column line and the receiver.
     - ``match`` and ``supply`` rows. ``tests/test_bench_refusal.py`` holds V_int below VREF in a patched copy
       and requires both benches to give no figure.
   * - R26
     - The match figures rested on 20 samples at tt, and two files claimed three sigma under 3% at every corner,
       which no run showed.
     - serious
     - ``make match-split`` removes one group's mismatch at a time on the same 20 seeds, and ``make
       match-spread`` runs 100 samples at tt, ss and ff. The sizes follow what dominates, and the claims are
       replaced by the recorded figures.
     - ``doc/attempts.rst``, section on the match spread.
   * - R27
     - The photodiode node settles with a time constant of about 0.5 ms at 4 nA, so ``settled`` can be wrong
       below the current for which ``SETTLE_CYCLES`` was set.
     - serious
     - The datasheet gives the settling time against current and the lowest current for which ``settled`` holds
       with ``SETTLE_CYCLES`` = 4700.
     - ``make powerup``, recorded in ``doc/powerup.rst``.
   * - R28
     - At the bottom of the band the cascode switch had an estimated 0.05 to 0.1 V above Vdsat at ss, and the
       packet moved 0.53% over the band at tt against 0.3%.
     - moderate
     - The packet bench prints the switch's Vds margin at the bottom of the band.
     - ``dac_packet`` block bench at ss, recorded in ``doc/attempts.rst``.
   * - R29
     - The model scaled every current by one mean mirror gain, and calibrated C_int with it. Fed a gain rising
       from 0.95 at 4 nA to 1.05 at 60 nA (a mirror with 8.5% of ratio error at 10 nA), it reported 0.26% and
       passed every model row.
     - serious
     - The parameter reader keeps the mirror's gain, Early voltage and V_0 at each current of the mirror deck
       (1 to 80 nA), and the channel model interpolates them on log I at the photodiode's current. C_int is
       calibrated with the gain at the packet deck's own current.
     - ``tests/test_model.py::test_rising_gain_fails_the_ratio_rows`` feeds ``tests/cases/mirror_rising_gain.log``
       to the reader and requires both model ratio rows to fail (6.20% and 10.67%); the ``model`` rows at every
       corner.
   * - R30
     - The layout script parsed ``cells/*.spice`` and routed every net from it, so LVS compared the schematic with
       a copy of itself, and a swapped A and B in one mirror step passed DRC, LVS and extraction.
     - serious
     - ``layout/ladcol_pixel.py`` holds its devices and every connection as literal data. Only
       ``layout/lvs_netlist.py`` reads the block files. The script asserts that the mirror devices' centroids and
       the sink units' centroid coincide within 0.1 um, and each mirror step is drawn A B B A.
     - LVS and the ``mirror_finger`` and ``mirror_swap`` faults in ``signoff/ladcol_pixel.toml``.
       ``tests/test_layout.py`` also applies ``tests/faults/mirror_swap.patch`` to a copy and requires the build
       to stop at the centroid check.
   * - R31
     - The DAC's gate drive ran 0.3 um beside M2's drain for 16.7 um, and the switching part's tie ring reached
       VSS through one via beside C_int.
     - moderate
     - Quiet nets run beside quiet nets, and the ring is tied to VSS at several points away from C_int with metal
       along it.
     - The extraction, with the coupling recorded in ``doc/attempts.rst``.
   * - R33
     - With the drift, match and supply benches on the whole pixel, the column configuration's layout key would
       make them simulate the extraction, where a slip planted in a block file never arrives.
     - serious
     - ``ladcol_pixel`` is a thin cell around ``ladcol_pixel_core``, which holds every device and wire load and
       has no layout. The three benches name the core.
     - ``tests/test_drift_fault.py``, on the core as the drift bench names it.
   * - R32
     - The dark row's guard-cycle bit is a real decision, so ``reset_fault`` would rise about once in 63 frames at
       70 C. An accumulator read per frame counts F + 4 cycles of the dark row while the rows count F, so
       n_d = dA / dframes over-subtracts 4d counts (1% of a 4 nA row at F = 128), and across a change of frame
       length the error is gross.
     - serious
     - The dark row is left out of the guard-cycle check. A 32-bit cycle counter, copied with the 24-bit dark
       accumulator at every frame, replaces the frame count, and the host takes n_d = F dA / dC
       (``ladcol/dark.py``).
     - The ``logic`` bench: a dark row at a ones density of 0.016, a 1 in its guard slot that must leave
       ``reset_fault`` low, frame lengths of 128, 512 and 4096 cycles, and the correction from the read port;
       the ``dark_row`` fault, which counts the row after ``DARK_ROW``, fails it. ``tests/test_dark.py`` covers
       both wraps and a change of F.
   * - R34
     - After power-up the dark pixel's photodiode approaches its level from below in weak inversion, and M2
       carries about 0.57 pC / t in excess whatever the dark current (148 pA at 4.7 ms against 20 pA of dark
       current at 27 C).
     - serious
     - PIX_RST_DARK stays high for ``DARK_SETTLE_CYCLES`` (150,000 cycles, 150 ms) after reset, and
       ``dark_settled`` rises when it falls. The accumulator and the cycle counter start at that fall.
     - The ``logic`` bench checks the timing of ``pix_rst_dark`` and ``dark_settled``, and the reset test their
       values after reset. ``make dark-settling`` records the excess on the integrator with the kit's diode at tt,
       ss and ff for 150 ms (``doc/powerup.rst``).
   * - R35
     - An aggressor column at 80 nA in every row converts with a ones density of 0.97 to 0.998, so its line
       hardly moves, and coupling would be tested from a static line.
     - serious
     - Column B of the two-column bench is driven as pixels at 80, 0 and 80 nA would drive it in rows 98, 99 and 0,
       so its line swings rail to rail twice a cycle in column A's slots. The coupling between the two columns
       comes from extracting three abutted cells, the middle one mirrored (``make wide-extract``).
     - The ``column`` bench's ``neighbour_count_errors`` row at every corner, which gives no figure unless B's line
       reached both rails in its pulses; ``tests/test_neighbour_refusal.py``; ``make wide-compare`` (column A with
       B quiet and switching, recorded in ``doc/datasheet.rst``); ``tests/test_wide_extract.py``, which also checks
       that the bench carries the extracted coupling.
   * - R36
     - CI ran past its 30-minute aim, a two-column bench of converting pixels and a four-column decimator of about
       10,500 flip-flops would add far more, and CI may land on a 2-core machine within 120 minutes.
     - serious
     - Column B is driven by its real drivers from a pattern instead of converting pixels. The four-column flow was
       timed once before the budget was rewritten, and the decimator's result copy lost its reset so that each bit
       is one enable flip-flop (30.9 to 21.6 minutes of flow on 3 cores). The parameter is ``NUM_COLUMNS``.
     - CI time and CPU time recorded in the README: 31.2 minutes and 164 CPU minutes on a clean clone, 1.2 minutes
       past the aim, with the flow bench on the longest path (``signoff/pending``, ``ci_time``). The flow runs are in
       ``doc/attempts.rst``, "Decimator flow at four columns".
   * - R37
     - A far row's swing reached the receiver 7.8 ns into its slot at ss, after the 7.5 ns sampling edge, on a
       3.9 pF drawn line, not the 2.5 pF planned.
     - serious
     - Driver and receiver resized.
     - ``sampling`` bench rows.
