LADCOL photocurrent converter column
====================================

LADCOL converts the photocurrents of a column of 100 photodiodes into counts on SKY130 1.8 V devices. Every pixel is
a first-order one-bit sigma-delta loop. A PMOS mirror copies the photocurrent onto a 522 fF integrating capacitor,
and once per 1 us cycle a clocked sink removes an 80 fC packet when the previous decision found the integrator above
VREF. The column logic counts the ones of every row, so a count over N cycles is N times the photocurrent over full
scale (80 nA). You obtain absorbance as the ratio of a sample channel's count to a reference channel's count.

The design has no feedback amplifier and no self-biased block, so no stability or start-up figure applies to it.

.. image:: ../layout/ladcol_pixel.png
   :alt: drawn pixel, 160 um by 100 um

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (VDD, VDDS)
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Cycle
     - 1 MHz, one 10 ns slot per row
   * - Rows
     - 100
   * - Packet
     - 80 fC
   * - Full scale
     - 80 nA
   * - Bench reference current (IREF)
     - 1 uA

Ports
-----

.. list-table:: ``ladcol_pixel`` (``cells/ladcol_pixel.spice``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PD
     - input
     - photodiode cathode, photocurrent drawn out of the pixel
   * - CLK
     - input
     - row clock, high for the row's 10 ns slot
   * - RST
     - input
     - integrator reset, driven from PIX_RST and shared by the column
   * - RST_DARK
     - feed-through
     - PIX_RST_DARK on its way to the dark row, not connected inside the cell
   * - COL
     - output
     - tri-state column line, driven in the row's slot
   * - VREF, VRST, VBN, VBD, VCAS
     - input
     - bias lines from ``ladcol_bias``
   * - VDD, VSS
     - supply
     - quiet rails of the mirror, C_int, the preamp and the reset switch
   * - VDDS, VSSS, DGND
     - supply
     - switching rails of the clock buffer, latch, hold stage and driver

The dark row's cell ``ladcol_pixel_dark`` (``cells/ladcol_pixel_dark.spice``) has the same ports in the same
order. Its integrator is reset from RST_DARK, and RST runs through.

.. list-table:: ``ladcol_bias`` (``cells/ladcol_bias.spice``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IREF
     - input
     - 1 uA reference current
   * - VBN, VBD, VCAS, VREF, VRST
     - output
     - bias lines to every pixel of four columns, 10.8 pF each
   * - VDD, VSS, DGND
     - supply
     - quiet rails and the sources' ground

.. list-table:: ``ladcol_decimator`` (``rtl/ladcol_decimator.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sclk
     - input
     - 100 MHz slot clock from the same timing source as the row clocks. Its rising edge comes 7.5 ns after each
       row clock rises (half-supply points), samples the column lines and switches PIX_RST and PIX_RST_DARK.
   * - rst_n
     - input
     - active-low logic reset
   * - sync
     - input
     - sampled at sclk's rising edge. The sample taken at an edge where sync is high is row 0's, so drive sync
       high at the edge in row 0's slot and low at every other edge.
   * - col[NUM_COLUMNS-1:0]
     - input
     - column lines, bit c from column c's ``ladcol_colrx``
   * - frame_sel[1:0]
     - input
     - frame length code
   * - pix_rst
     - output
     - PIX_RST to ``ladcol_rstdrv``
   * - pix_rst_dark
     - output
     - PIX_RST_DARK, the reset of the dark row's pixels
   * - rd_col[COLUMN_BITS-1:0], rd_row[6:0]
     - input
     - read address, column and row
   * - rd_count[12:0]
     - output
     - count of row ``rd_row`` in column ``rd_col``, one sclk edge after the address
   * - rd_dark[23:0]
     - output
     - dark row's ones in column ``rd_col`` since its release, copied with each frame
   * - rd_cycles[31:0]
     - output
     - cycles since the dark row's release, the same for every column
   * - frame_done, settled, reset_fault
     - output
     - frame status
   * - dark_settled
     - output
     - dark pixels released

The decimator (``rtl/ladcol_decimator.sv``) serves ``NUM_COLUMNS`` column lines side by side (4 in the product),
which share the row clocks, PIX_RST, PIX_RST_DARK and the bias. It aligns its slot counter to ``sync``, drives the
PIX_RST and PIX_RST_DARK sequences, keeps a count per row of every column behind the read port with each column's
dark-row register beside it, and asserts ``settled`` and ``dark_settled``. ``COLUMN_BITS`` is
``$clog2(NUM_COLUMNS)``, and 1 for a single column. A row or column address outside the array reads 0, and so does
every address until the first frame is copied. A 1 in the guard cycle of any row of any column but the dark row
raises ``reset_fault``.

At four columns the decimator has 10,794 flip-flops. The stock OpenROAD flow on sky130hd routes it at a 10 ns clock
and 5% derates with no routing violation, and with a worst slack of 0.36 ns for setup at the slow corner, in the
dark accumulators, and 0.08 ns for hold at the fast corner (the flow bench of ``make test``, on 4 cores).

Array of columns
----------------

A column holds at most 100 rows, because the rows' 10 ns slots fill the 1 us cycle, so the array grows in width.
``NUM_COLUMNS`` column lines (4 in the product) sit side by side on the same row clocks, PIX_RST and PIX_RST_DARK
lines, bias block and rails. Each column has its own receiver and reset drivers at its foot, and the decimator keeps
a count for every row of every column.

Every second column is mirrored about its vertical axis, so a column meets its neighbour quiet edge to quiet edge
(the bias lines and DGND) or switching edge to switching edge (the column line and VSSS). The row clock runs on
metal 2 across the whole cell, above the quiet side, and joins the neighbours' at both edges, and the VSSS strips of
two switching edges merge. ``make wide-extract`` draws three abutted cells, the middle one mirrored, runs the kit's
KLayout DRC deck on them (no violation) and extracts them with Magic. The only coupling between two columns' own
nets at a switching edge is between the two column lines, 2.18 fF a row or 218 fF over 100 rows. At a quiet edge
the same bias lines and DGND of the two columns face each other (3.1 fF and 2.6 fF a row), which carry no signal,
and the two photodiode nodes couple by 11 aF a row.

.. list-table:: Floorplan of four columns
   :header-rows: 1

   * - Column
     - Placement
     - x of its cells
   * - 0
     - as drawn
     - 0 to 160 um
   * - 1
     - mirrored
     - 160 to 320 um
   * - 2
     - as drawn
     - 320 to 480 um
   * - 3
     - mirrored
     - 480 to 640 um

One ``ladcol_bias`` at the foot feeds every column. VBN, VBD and VREF carry no DC, so their load is only the
gates and the decoupling. The VRST follower and the VCAS branch carry loads that grow with the number of columns,
and the block is sized for four.

.. list-table:: ``ladcol_bias`` for four columns, ``signoff sim signoff/ladcol.toml bias``, schematic, one reset driver for the four columns
   :header-rows: 1

   * - Figure
     - tt
     - ss (1.62 V, 0 C)
     - ff (1.98 V, 70 C)
   * - VRST follower tail
     - 80 uA
     - 80 uA
     - 80 uA
   * - VCAS branch
     - 120 uA
     - 120 uA
     - 120 uA
   * - bias supply current
     - 201.6 uA
     - 198.6 uA
     - 207.5 uA
   * - charge dumped into VRST at the end of a frame, a column
     - 24.4 pC
     - 25.1 pC
     - 24.1 pC
   * - V_int above VRST's rest level when PIX_RST falls, two reset cycles later (limit 1 mV)
     - 0.047 mV
     - 0.43 mV
     - 0.074 mV
   * - VCAS shift with four columns of ones (8.4 uA)
     - 37.8 mV
     - 40.2 mV
     - 35.1 mV
   * - smallest Vds beyond Vdsat of the current copies (limit 0.05 V)
     - 0.352 V
     - 0.091 V
     - 0.451 V

The integrators start 50 mV above the band's 1.05 V top, so that each column carries at least 24 pC. The smallest
copy margin is the reference string's PMOS at ss. For more than four columns the VRST tail and the VCAS branch
must grow in proportion, about 20 uA and 30 uA a column.

Timing and frame use
--------------------

The row clocks and sclk come from one timing source, with each sclk edge 7.5 ns into a slot (``ladcol_decimator``'s
ports above). A pixel drives its column line from 1.5 to 3 ns into its slot, once STB has followed EN, and a far
row's swing reaches the receiver's output at most 6 ns into the slot ("Column line timing" below). An sclk edge
placed earlier, for example in the middle of the slot, can catch a far row's bit before its line has swung. Row 0's
clock can serve as ``sync``, because it is high at exactly one sclk edge a cycle. A ``sync`` held high over several
edges labels each of those samples as row 0's and moves every row's count.

A frame starts with PIX_RST asserted, which resets every integrator to VRST and steers the mirror copy to VSS. One
guard cycle follows the release of PIX_RST and is not counted. The counted cycles come next, 512 for the figures
below. The decimator holds ``settled`` low until 4700 cycles after its reset, because the photodiode node settles
slowly at low light (``doc/powerup.rst``). A frame flagged as settled is correct for photocurrents of 4 nA and above.

.. image:: curves/settling.png
   :alt: settling of M2's current to 0.5% against photocurrent, after power-up and after a long dark spell

The curves come from ``make powerup`` on the schematic (``doc/powerup.rst``). The slowest case, 4.66 ms after a long
dark spell at ss, sets ``SETTLE_CYCLES`` to 4700. The table gives the slowest of the three corners at each current.

.. list-table::
   :header-rows: 1

   * - Photocurrent
     - Settling to 0.5% after power-up
     - Settling to 0.5% after a long dark spell
   * - 4 nA
     - 1.58 ms (ff)
     - 4.66 ms (ss)
   * - 10 nA
     - 0.79 ms (ff)
     - 2.06 ms (ss)
   * - 30 nA
     - 0.38 ms (ff)
     - 0.81 ms (tt, ss, ff)
   * - 60 nA
     - 0.25 ms (ff)
     - 0.48 ms (tt)

With ``SETTLE_CYCLES`` = 4700, ``settled`` holds for photocurrents of 4 nA and above. Below 4 nA the long-dark
settling time grows roughly as the inverse of the current and passes 4.7 ms, so a frame flagged as settled can still
carry a settling error. If you convert below 4 nA, raise ``SETTLE_CYCLES`` in proportion (about 19,000 cycles for
1 nA) or wait that long after a change of light before you use the counts.

After a change of light, the next frame is affected by the photodiode's settling. You should discard the first
frame after a step down in light (``doc/crossings.rst``).

Dark current and the dark reference
-----------------------------------

Every photodiode leaks, and the leak adds to the light in every count. The kit's n+/p-well diode of 100 um x
100 um (``sky130_fd_pr__diode_pw2nd_05v5``, 1e4 um2, 400 um of perimeter) passes the currents below at 1 V of
reverse bias, at tt in ngspice with gmin at 1e-15 S. From 0.55 V to 1.2 V on PD they move by less than 0.1%, so the
covered pixel and the lit pixels leak alike. The current roughly doubles every 7 to 8 C. Uncorrected, the leak at
70 C reads a 4 nA channel about 30% high against 60 nA.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Dark current
     - Ones density
   * - 0 C
     - 0.77 pA
     - 0.00001
   * - 27 C
     - 20.0 pA
     - 0.00025
   * - 40 C
     - 79 pA
     - 0.0010
   * - 50 C
     - 211 pA
     - 0.0026
   * - 60 C
     - 534 pA
     - 0.0067
   * - 70 C
     - 1.28 nA
     - 0.016

A covered pixel in row ``DARK_ROW`` (row 1 by default) of every column converts the dark current alone, and you
subtract its count from every row of its column. It is an ordinary pixel drawn as the cell ``ladcol_pixel_dark``, which takes its RST from a second
vertical line, PIX_RST_DARK, instead of PIX_RST. Every cell carries both lines. The dark row is never reset between
frames, so its integrator keeps its residue, and its count over any K frames holds K frames of dark charge to within
one packet. A reset every frame would lose up to one packet a frame (80 fC, 4% of a 4 nA frame of 512 cycles).

The decimator drives ``pix_rst_dark`` through a second reset driver at the column foot. It is asserted while the
logic is in reset and for ``DARK_SETTLE_CYCLES`` cycles after the slot counter aligns, then never again, and
``dark_settled`` is asserted when it falls. Like ``pix_rst``, it switches at the slot-99 edge, 2.5 ns before a cycle
boundary. After power-up the covered photodiode approaches its level from below in weak inversion, and its mirror
carries about 0.57 pC / t in excess of the dark current, 148 pA at 4.7 ms against 20 pA of dark current at 27 C.
The default of 150,000 cycles (150 ms) leaves under 4 pA, 0.1% of a 4 nA row. Do not use the dark registers before
``dark_settled`` is asserted.

From the fall of PIX_RST_DARK the decimator counts the dark row's ones in every cycle, the guard, spare and reset
cycles included, in one register per column, and counts the cycles once for all columns. The registers wrap, and
all of them are copied at the same edge as the frame's counts, so they always cover the same whole cycles. The dark row keeps its own word in the count store, and it is
left out of the guard-cycle check, because its guard-cycle bit is a real decision (at 70 C it is 1 in about one
frame in sixty).

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Content
   * - ``rd_dark``
     - 24 bits
     - A, the dark row's ones in column ``rd_col``, modulo 2^24
   * - ``rd_cycles``
     - 32 bits
     - C, the cycles, modulo 2^32

To correct a frame of F counted cycles in one column, take any two reads (A1, C1) and (A2, C2) of that column
after ``dark_settled`` and subtract

.. math::

   n_d = F \frac{\Delta A}{\Delta C}, \quad \Delta A = (A_2 - A_1) \bmod 2^{24}, \quad
   \Delta C = (C_2 - C_1) \bmod 2^{32}

from the count N of every row of that column and frame before you form ratios. Cycles rather than frames are counted because
the dark row converts in the reset, guard and spare cycles too, and because F can change from one frame to the
next. One dark one in the window moves n_d by F/dC, so a longer window gives a finer n_d. Keep the window inside one
temperature, because the dark current doubles every 7 to 8 C. A window of 2^24 cycles (16.8 s) or more can hide a
whole turn of ``rd_dark``, so read the registers at least that often. A window that starts at the release reads
low, because the dark integrator starts from VRST, 75 mV below VREF, and gives no ones for about 31 cycles at 70 C
and about 2 ms at 27 C.

``ladcol/dark.py`` is the host's code for this. ``dark_count(first, second, F)`` returns n_d and
``corrected(N, first, second, F)`` returns N - n_d, with each read given as ``{"rd_dark": A, "rd_cycles": C}``. They
raise ``DarkReadError`` and give no number when a field is missing, when a value is not a whole number or lies
outside its register's width, when dC is zero, when dA exceeds dC, or when the window reaches 2^24 cycles.

The ``dark`` bench shows the correction on transistors: three schematic core pixels on the column's bias and line
loads over one 128-cycle frame, a covered pixel and a 4 nA pixel with the kit's diode and a 4 nA pixel with none
(the ``dark`` bench of ``make test``, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Dark pixel's current from its N*
     -
     - 19.92 pA
     - 0.69 pA
     - 1280.1 pA
   * - Its diode's current
     -
     - 20.00 pA
     - 0.77 pA
     - 1282.2 pA
   * - Difference in units of 2% + 2 pA
     - 1
     - 0.035
     - 0.039
     - 0.077
   * - N*(4 nA) less the dark pixel's N*, against N*(4 nA) with no dark current
     - 1%
     - 0.129%
     - 0.171%
     - 0.090%
   * - The same without the correction
     -
     - 0.369%
     - 0.188%
     - 31.9%

After power-up the dark pixel needs far longer than ``SETTLE_CYCLES`` to settle, because its PD approaches its
level on the dark current alone. ``make dark-settling`` runs the integrator with the kit's diode for 150 ms on the
schematic (``doc/powerup.rst``). At 150 ms its mirror still carries 0.049 pA too much at tt and 3.09 pA at ss (0 C),
which is 0.08% of a 4 nA reading but four times the dark current at 0 C. If you need the dark current itself within
2 pA at 0 C, raise ``DARK_SETTLE_CYCLES`` to about 230,000 (an extrapolation of the 1/t decay, not a run).

Results
-------

Schematic figures come from ``signoff sim signoff/ladcol.toml column --schematic --corner C``, which simulates the
pixel's LVS netlist, the hand-written blocks without their estimated wire loads. Extracted figures come from ``make
test``, in which the converting pixels are the drawn pixel extracted by Magic. The schematic figures were taken on
the one-column bench, before the array, the bias for four columns and the column driver's resize for the drawn
line. The extracted figures are column A of the two-column bench, in the clean-clone CI run of the README, with the
bias sized for four columns and the drawn line's load on COL. Most of the supply current is the line's charge: in
most cycles row 0's driver lifts the whole 4.8 pF line from VSS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Run
     - tt
     - ss
     - ff
   * - N*(60 nA)/N*(10 nA)
     - 5.88 to 6.12
     - schematic
     - 6.0024
     - 6.0089
     - 6.0008
   * - N*(60 nA)/N*(10 nA)
     - 5.88 to 6.12
     - extracted
     - 6.0204
     - 6.0176
     - 6.0170
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     - schematic
     - 0.066715
     - 0.066600
     - 0.066719
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     - extracted
     - 0.066492
     - 0.066460
     - 0.066563
   * - Full scale
     - 76 to 84 nA at tt
     - extracted
     - 80.07 nA
     - 79.82 nA
     - 81.06 nA
   * - Supply current per channel
     - 10 uA at tt
     - extracted
     - 8.18 uA
     - 8.08 uA
     - 9.64 uA
   * - Zero-input drift
     - 0.1 nA at ff
     - schematic core, drift bench
     -
     -
     - 0.0027 nA
   * - Gain shift, 1.62 to 1.98 V at 30 nA
     - 3%
     - schematic, supply bench
     - 0.249%
     - 0.352%
     - 0.199%
   * - Two-channel gain difference, worst of the sign-off's 20 seeds
     - 3% at tt
     - schematic, match bench, ``make match-spread``
     - 2.478%
     - 2.339%
     - 2.283%
   * - Two-channel gain difference, three standard deviations of 100 samples, C_int added
     - 2.5% aimed at, not met
     - schematic, match bench, ``make match-spread``
     - 2.84%
     - 3.06%
     - 2.63%

The channel model (``model/ladcol_channel.sv``) takes the parameters below from block decks at the same corner. It
runs 512-cycle frames from 4 to 60 nA and 4096-cycle records for the INL on channels with no dark current, as the
limits are stated. For the dark rows every photodiode draws the corner's dark current on top of its light, and each
512-cycle count is corrected with the n_d that a free-running dark row gives over 64 frames, through
``ladcol/dark.py``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck in ``benches/model``
     - Use in the model
   * - Mirror gain, Early voltage V_A and V_0 at 1, 4, 10, 20, 30, 40, 50, 60 and 80 nA
     - ``mirror.sp``
     - taken at the photodiode's current (light and dark), linear in log I between points and held beyond the ends,
       with r_o = V_A / I_m
   * - C_int
     - ``packet.sp``
     - from the ramp without a packet, with the mirror taken at the deck's own photocurrent (a 60 nA copy)
   * - Q_pkt, VREF, VRST
     - ``packet.sp``
     - packet step and levels
   * - V_os
     - ``offset.sp``
     - comparator threshold offset
   * - I_dark
     - ``dark.sp``
     - added to every photodiode's current, light or dark

Across the band the mirror's gain stays within 0.005% of unity at every corner, while V_A rises from 417 V at 1 nA to
1416 V at 80 nA and V_0 falls from 0.879 V to 0.452 V (tt). The model figures below come from the ``model`` bench of
``make test`` at each corner, on the blocks' schematics with their estimated wire loads, and the agreement figures
from its ``agreement`` bench with the extracted pixel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Run
     - tt
     - ss
     - ff
   * - Ratio error, 10 to 60 nA against 60 nA, 512 cycles
     - 4%
     - model
     - 0.26%
     - 0.53%
     - 0.53%
   * - Ratio error, 4 nA against 60 nA, 512 cycles
     - 10%
     - model
     - 1.06%
     - 1.32%
     - 0.27%
   * - Endpoint INL, 4 to 60 nA, 4096 cycles
     - 0.5% of full scale (stretch)
     - model
     - 0.015%
     - 0.021%
     - 0.016%
   * - Ratio error with dark current, corrected with n_d, 10 to 60 nA against 60 nA
     - 4%
     - model
     - 0.43%
     - 0.53%
     - 0.56%
   * - Ratio error with dark current, corrected with n_d, 4 nA against 60 nA
     - 10%
     - model
     - 1.51%
     - 1.32%
     - 0.21%
   * - Ratio error with dark current, uncorrected, 10 to 60 nA against 60 nA
     - none
     - model
     - 0.26%
     - 0.53%
     - 9.95%
   * - Ratio error with dark current, uncorrected, 4 nA against 60 nA
     - none
     - model
     - 1.06%
     - 1.32%
     - 29.58%
   * - Dark current I_dark
     -
     - model's dark deck
     - 20.0 pA
     - 0.772 pA
     - 1.282 nA
   * - n_d over 512 cycles, from 64 frames of the dark row
     -
     - model
     - 0.124 (8 ones)
     - 0 (no one)
     - 8.016 (517 ones)
   * - N*(30 nA), model against the drawn pixel
     - 1.5%
     - model and extracted
     - 0.56%
     - 1.17%
     - 0.34%

At tt and ss the leak is too small to move a 512-cycle count, so the corrected figures differ from the plain ones
only by the fraction of n_d that is subtracted. At ff n_d is 8.016 and the dark counts lie 8 above their counts
without dark current, so the correction restores the plain figures to within 0.06%.

The model meets the agreement limit at every corner, with 0.33% to spare at ss. The model converts as if each
packet carried about 0.6% more charge than the drawn pixel's at tt (N*(30 nA) of 47.40 against 47.67), and the
cause has not been traced. Its block decks
carry the wire loads rounded from the drawn pixel's extraction; with the first, far smaller estimates on the logic
nets the model's packet read 2.6% large (``doc/attempts.rst``).

.. image:: curves/inl.png
   :alt: endpoint INL of the model's 4096-cycle records from 4 to 60 nA at each corner

The INL curve reruns the model's 16 records from 4 to 60 nA with each corner's parameters from ``make test``
(``python3 doc/curves/plot.py --record-inl build/signoff/ladcol/spec`` after ``make test``). Every point lies within one count of the 4096-cycle record, so the INL that the model shows is
the record's own quantization. The recorded curves come from the model with one mean mirror gain, Early voltage and
V_0, before the mirror was carried per current, and have not been redrawn since.

.. image:: curves/ratio_error.png
   :alt: ratio error against current at each corner

The transistor ratios above, from the column bench, lie within 0.3% of the ideal at every corner.

.. image:: curves/transfer.png
   :alt: ones per cycle against photocurrent for the model and the drawn pixels, and the model's ratio error

The left plot gives the ones per cycle against photocurrent: the model's plain 512-cycle counts and the drawn pixels'
N* over 128 cycles, both from ``make test``. The right plot gives the model's ratio error against 60 nA. One count
of a 512-cycle frame is 0.26% of the reading at 60 nA and 3.9% at 4 nA, so the plain counts move in such steps.


Neighbouring columns
--------------------

The ``column`` bench simulates two columns. Column A is the column of the results above. Column B beside it has its
own line, receiver and rail ladder, and the real clock buffers and column drivers of rows 0, 98 and 99, driven with
the bits of pixels at 80, 0 and 80 nA, so that B's line swings rail to rail twice a cycle in A's slots. A neighbour
at 80 nA in every row would hardly move its line. Both columns sit on the one bias block and reset drivers, with the
loads of two more columns on the bias and reset lines. Each row clock drives its cells along a row line of 4 x
160 um, which the bench carries with the clock buffers of all four columns. The coupling between A and B is the
extraction of three abutted cells (``make wide-extract``, "Array of columns" above), 218 fF between the two COL
lines over the column, with 0.1 fF from each row line's crossing to the other column's COL. The figures below come
from the clean-clone CI run of the README (``make test``), on the extracted pixel, with the extracted coupling, the
bias block sized for four columns and the column driver resized for the drawn line. The supply current counts a
quarter of the bias block against each column.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - N*(60 nA)/N*(10 nA), column A
     - 5.88 to 6.12
     - 6.0204
     - 6.0176
     - 6.0170
   * - N*(4 nA)/N*(60 nA), column A
     - 0.0640 to 0.0693
     - 0.066492
     - 0.066460
     - 0.066563
   * - Count errors, column A, three rows
     - 0
     - 0
     - 0
     - 0
   * - Count errors, column B, rows 0, 98 and 99
     - 0
     - 0
     - 0
     - 0
   * - Counts of column B's rows 0, 98 and 99 in a 128-cycle frame
     - those of the bits driven, 127, 128, 0
     - 127, 128, 0
     - 127, 128, 0
     - 127, 128, 0
   * - Full scale, column A
     - 76 to 84 nA at tt
     - 80.07 nA
     - 79.82 nA
     - 81.06 nA
   * - Supply current per channel, column A
     - 10 uA at tt
     - 8.18 uA
     - 8.08 uA
     - 9.64 uA
   * - Row clock at the far columns' cells after A's and B's
     - 0.25 ns in the bench, 1 ns between adjacent rows
     - 5.2 ps
     - 5.2 ps
     - 5.2 ps

The count errors compare the DAC's packets, the line at the slot clock's edge read against half the supply, and the
decimator's counts. How early the line is valid against a real flip-flop is in "Column line timing" below.

Row 0 of B counts 127, because its decision in the guard pulse falls 12 ns after PIX_RST falls, with V_int still
at VRST, and it drives that 0 in the first counted pulse. Against the one-column bench of the run before, column A's
N*(4 nA)/N*(60 nA) is 0.27% lower at tt and N*(60 nA)/N*(10 nA) 0.09% higher. With the bias still sized for one
column, four columns' integrators left VRST about 1 mV high at the release (4.3 mV of excursion over the frame);
with the bias for four columns the excursion is 1.8 mV. What remains has not been split between the neighbour, the
bias block's VCAS level (4.6 mV lower at tt) and the row clock line now drawn in the pixel.

``make wide-compare`` runs the bench at tt twice, once with B's bits low in every cycle, so that its line stays at
VSS, and once switching. Column A moves by at most 0.011%, against the 0.3% allowed:

.. list-table:: ``make wide-compare``, extracted pixel, tt, extracted coupling, bias for four columns, before the driver's resize
   :header-rows: 1

   * - Figure of column A
     - B quiet
     - B switching
     - Change
   * - N*(60 nA)/N*(10 nA)
     - 6.01386
     - 6.01358
     - -0.005%
   * - N*(4 nA)/N*(60 nA)
     - 0.0665129
     - 0.0665054
     - -0.011%
   * - N*(60 nA), row 0
     - 95.9399
     - 95.9410
     - +0.001%
   * - N*(4 nA), row 98
     - 6.38124
     - 6.38059
     - -0.010%
   * - N*(10 nA), row 99
     - 15.9531
     - 15.9541
     - +0.006%
   * - Count errors, A and B
     - 0
     - 0
     -

The switching run gave the figures of the CI run of that time to the last digit. An earlier pair, with the coupling estimated at
180 fF and the bias sized for one column, moved column A by at most 0.030%. In that pair A's supply current per
channel read 5.55 uA with B quiet and 5.31 uA with B switching, because A's row 0 driver charges the coupling to a
still neighbour each time it lifts A's line, while a switching B rises with it.

Column line timing
------------------

The decimator samples every column line at the sclk edge 7.5 ns into each slot. A row's driver is on while its EN
and STB are both high, and in that time it must swing the whole line, 48 fF a row or 4.8 pF over 100 rows (33 fF of
drawn wiring a row, the rest the drains of the idle drivers), while the facing column's line may swing the other way
through 218 fF. The driver's output pair is 2 x 10 um (PMOS) and 2 x 3.5 um (low-Vt NMOS), and the receiver at the
foot is a pair of inverters into the decimator's input.

The ``sampling`` bench times the worst case. Rows 96 to 99 of two facing columns are drawn pixels, extracted, at
the far end of their lines. Column A converts 0, 79, 79 and 0 nA there and column B the opposite, so each line swings
from one rail to the other in rows 97 and 99 while the facing line swings the other way. Every other row carries the
drawn cell's COL load. Each receiver drives a kit flip-flop (``sky130_fd_sc_hd__dfxtp_1``) clocked 7.5 ns after the
row clocks, which have 0.5 ns edges through 500 Ohm, reach the cells. The bench gives no figure unless the extracted
cell loads COL within 5% of the bench's row load, the flip-flops sample within 20 ps of 7.5 ns, and each line swings
both ways from a rail against the opposite swing beside it. Its two rows hold at every corner at 0 C and at 70 C.

.. list-table:: ``sampling`` bench of ``make test``, extracted pixel, two cycles of rows 96 to 99 in each run
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 0 C
     - tt, 70 C
     - ss, 0 C
     - ss, 1.62 V, 70 C
     - ff, 1.98 V, 0 C
     - ff, 70 C
   * - Bits caught wrong, of 16
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Latest swing at the receiver's output after the row clock
     - 6 ns
     - 3.97 ns
     - 4.06 ns
     - 5.89 ns
     - 5.68 ns
     - 3.01 ns
     - 3.20 ns
   * - Margin before the flip-flops' edge
     -
     - 3.52 ns
     - 3.44 ns
     - 1.61 ns
     - 1.82 ns
     - 4.49 ns
     - 4.30 ns

The decimator's constraints (``flow/constraint.sdc``) take ``col`` as arriving 8.5 ns after the sclk edge of the
slot before, that is 6 ns into its own slot, which the bench's second row holds.

Noise
-----

ngspice's devices make no noise in a transient run, so the noise of this clocked circuit is an estimate from
``.noise`` analyses of the integrator and the comparator's preamp, not a measurement of the loop. ``make noise``
runs ``benches/noise/noise.toml`` and prints the figures below (``build/sim/noise/tt``, schematic, tt).

The integrator bench loads PD with the photodiode's 10.7 pF, holds V_int at 0.75 V, and reads the noise of M2's
drain current at 4, 10 and 60 nA from 0.1 Hz to 10 MHz. The photodiode's shot noise (2qI) is added analytically,
with the mirror's low-frequency gain. The current noise, including its 1/f part, is integrated with the frame's
sinc² weighting (a 512 us boxcar) over that band. Reset noise (kT/C on C_int, 522 fF at tt) and the comparator's input-referred
noise enter the count only through the first and last decisions of the frame, like quantization error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Count standard deviation, 512 cycles, 4 nA
     - 0.0116 counts (mean 25.6)
   * - Count standard deviation, 512 cycles, 10 nA
     - 0.0163 counts (mean 64)
   * - Count standard deviation, 512 cycles, 60 nA
     - 0.0348 counts (mean 384)
   * - Standard deviation of N(4 nA)/N(60 nA), 512 cycles
     - 3.08e-5 (462 ppm of the ratio)
   * - Shot-noise floor of that ratio
     - 1.93e-5 (289 ppm of the ratio)
   * - Reset noise, kT/C on 522 fF
     - 0.00058 counts
   * - Comparator input noise, 1 Hz to 1 GHz
     - 764 uV rms, 0.0072 counts

The comparator figure divides the preamp's integrated output noise by its low-frequency gain. Note that
ngspice's own input-referred total over the same band is 1686 uV, because it refers the noise beyond the preamp's
bandwidth through a falling gain. At ss and ff the mirror noise is within 2% of tt, with the tt comparator figure the ratio deviation is 461 ppm at ss and 464 ppm at ff (``build/sim/noise/ss`` and ``build/sim/noise/ff``).
Every noise figure is far below one count, so the quantization error of the raw count, and not noise, limits a
single 512-cycle frame.

.. image:: curves/noise_density_tt.png
   :alt: M2 current noise density at 4, 10 and 60 nA, tt

Changes from the 5 V design
---------------------------

The converter follows the design in *Smart-Optical Detector Array in CMOS for Absorbance Measurement of
Physiological Fluids* (Section IV.A and IV.B, the current-mirror integrator, the comparator, the one-bit DAC and the
addressing by shifted clocks). The move to 1.8 V devices required four changes.

The comparator's input common mode moves below 1.8 V. The preamp's input pair is low-threshold NMOS in weak
inversion, with VREF at 0.75 V, which keeps the tail above 0.2 V at 1.62 V.

The mirror is lengthened so that its output-conductance error over the integrator's swing stays below 1%. Each
device is eight 3 um by 18.75 um segments. The lowest r_out/I_D across the crossing corners is 889 V (at least 76 V
needed), so a 0.3 V swing changes the copy by about 0.03%. At ss and 100 nA, the mirror gain moves from 0.99946 to
0.99745 as V_int goes from 1.05 V to 1.22 V (``doc/crossings.rst``).

The switches are sized against hot leakage. The zero-input drift at ff (1.98 V, 70 C) is 0.0027 nA, under three
hundredths of the 0.1 nA limit (drift bench on the schematic core, ``make test``).

Headroom is held at ss, cold and 1.62 V. With V_int at 1.05 V, PD stays 0.252 V above VSS at 60 nA, 0.204 V at
80 nA and 0.162 V at 100 nA (schematic, ss, ``build/sim/crossings/overrange_ss``).
