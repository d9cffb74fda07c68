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
     - bias lines to every pixel, 10.8 pF each
   * - VDD, VSS, DGND
     - supply
     - quiet rails and the sources' ground

.. list-table:: ``ladcol_decimator`` (``rtl/ladcol_decimator.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sclk, rst_n
     - input
     - logic clock and active-low reset
   * - sync
     - input
     - aligns the slot counter
   * - col
     - input
     - column line from ``ladcol_colrx``
   * - frame_sel[1:0]
     - input
     - frame length code
   * - pix_rst
     - output
     - PIX_RST to ``ladcol_rstdrv``
   * - rd_row[6:0], rd_count[12:0]
     - input, output
     - read port, one count per row
   * - frame_done, settled, reset_fault
     - output
     - frame status

The decimator (``rtl/ladcol_decimator.sv``) aligns its slot counter to ``sync``, drives the PIX_RST sequence with
its guard cycle, keeps a count per row behind a read port, and asserts ``settled``. It goes through the stock
OpenROAD flow on sky130hd at a 10 ns clock with 5% derates (the ``flow`` bench of ``make test``): about 2,650
flip-flops, no routing violation, and a worst slack of 0.57 ns for setup at the slow corner and 0.09 ns for hold at
the fast corner.

Timing and frame use
--------------------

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

Dark-current correction
-----------------------

The photodiode's dark current converts like light. With the kit's n+/p-well diode of 100 um by 100 um it is
20.0 pA at tt, 0.77 pA at ss (0 C) and 1.28 nA at ff (70 C), so at 70 C a 4 nA row reads 32% high. The column is
to carry a covered dark reference pixel in one row, an ordinary pixel whose RST comes from its own line
(PIX_RST_DARK) and stays low after power-up, so that it is never reset. Its count over any window holds the dark
charge alone. You correct an F-cycle row's count N to N - n_d, with n_d = F dA / dC, where dA is the dark pixel's
count over a window of dC cycles. The column's netlist and the decimator do not hold the dark row yet.

The dark bench gives the correction on three schematic core pixels over one 128-cycle frame
(``signoff sim signoff/ladcol.toml dark --corner C``, one run a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Dark pixel's current from its N*
     -
     - 19.88 pA
     - 0.90 pA
     - 1281.4 pA
   * - Its diode's current
     -
     - 20.00 pA
     - 0.77 pA
     - 1282.2 pA
   * - Difference in units of 2% + 2 pA
     - 1
     - 0.053
     - 0.064
     - 0.028
   * - N*(4 nA) less the dark pixel's N*, against N*(4 nA) with no dark current
     - 1%
     - 0.096%
     - 0.257%
     - 0.033%
   * - The same without the correction
     -
     - 0.401%
     - 0.279%
     - 32.0%

The dark pixel needs far longer than ``SETTLE_CYCLES`` to settle after power-up, because its PD approaches its
level on the dark current alone. 150 ms after power-up its mirror still carries 0.049 pA too much at tt and 3.09 pA
at ss (0 C), which is 0.08% of a 4 nA reading (``doc/powerup.rst``). Use its count only after that time.

Results
-------

Schematic figures come from ``signoff sim signoff/ladcol.toml column --schematic --corner C``, which simulates the
pixel's LVS netlist, the hand-written blocks without their estimated wire loads. Extracted figures come from ``make
test``, in which the converting pixels are the drawn pixel extracted by Magic.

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
     - 6.0081
     - 6.0061
     - 6.0072
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     - schematic
     - 0.066715
     - 0.066600
     - 0.066719
   * - N*(4 nA)/N*(60 nA)
     - 0.0640 to 0.0693
     - extracted
     - 0.066675
     - 0.066541
     - 0.066687
   * - Full scale
     - 76 to 84 nA at tt
     - extracted
     - 80.21 nA
     - 79.99 nA
     - 81.12 nA
   * - Supply current per channel
     - 10 uA at tt
     - extracted
     - 5.32 uA
     - 5.19 uA
     - 6.32 uA
   * - Zero-input drift
     - 0.1 nA at ff
     - schematic core, drift bench
     -
     -
     - 0.0027 nA
   * - Gain shift, 1.62 to 1.98 V at 30 nA
     - 3%
     - schematic, supply bench
     - 0.276%
     - 0.323%
     - 0.193%
   * - Two-channel gain difference, worst of the sign-off's 20 seeds
     - 3% at tt
     - schematic, match bench, ``make match-spread``
     - 2.380%
     - 2.339%
     - 2.283%
   * - Two-channel gain difference, three standard deviations of 100 samples, C_int added
     - 2.5% aimed at, not met
     - schematic, match bench, ``make match-spread``
     - 2.84%
     - 3.06%
     - 2.63%

The channel model (``model/ladcol_channel.sv``) takes its parameters from block decks at the same corner and runs
512-cycle frames from 4 to 60 nA and 4096-cycle records for the INL. Its figures below come from ``make test``.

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
     - 0%
     - 0.26%
     - 0.53%
   * - Ratio error, 4 nA against 60 nA, 512 cycles
     - 10%
     - model
     - 0.79%
     - 1.06%
     - 0.27%
   * - Endpoint INL, 4 to 60 nA, 4096 cycles
     - 0.5% of full scale (stretch)
     - model
     - 0.023%
     - 0.013%
     - 0.015%
   * - N*(30 nA), model against the drawn pixel
     - 1.5%
     - model and extracted
     - 1.04%
     - 1.42%
     - 0.99%

The model meets the agreement limit at every corner, with 0.08% to spare at ss. The model converts as if each
packet carried about 1% more charge than the drawn pixel's, and the cause has not been traced. Its block decks
carry the wire loads rounded from the drawn pixel's extraction; with the first, far smaller estimates on the logic
nets the model's packet read 2.6% large (``doc/attempts.rst``).

.. image:: curves/inl.png
   :alt: endpoint INL of the model's 4096-cycle records from 4 to 60 nA at each corner

The INL curve reruns the model's 16 records from 4 to 60 nA with each corner's parameters from ``make test``
(``python3 doc/curves/plot.py --record-inl build/signoff/ladcol/spec`` after ``make test``). Every point lies within one count of the 4096-cycle record, so the INL that the model shows is
the record's own quantization.

.. image:: curves/ratio_error.png
   :alt: ratio error against current at each corner

The transistor ratios above, from the column bench, lie within 0.3% of the ideal at every corner.

.. image:: curves/transfer.png
   :alt: ones per cycle against photocurrent for the model and the drawn pixels, and the model's ratio error

The left plot gives the ones per cycle against photocurrent: the model's plain 512-cycle counts and the drawn pixels'
N* over 128 cycles, both from ``make test``. The right plot gives the model's ratio error against 60 nA. One count
of a 512-cycle frame is 0.26% of the reading at 60 nA and 3.9% at 4 nA, so the plain counts move in such steps.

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
