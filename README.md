# LADCOL

LADCOL is a column of 100 per-pixel photocurrent converters on SKY130 1.8 V devices, for a colorimetric analyser
that reports absorbance as the ratio of a sample channel's count to a reference channel's count. Each pixel is a
first-order one-bit sigma-delta loop. A PMOS mirror copies the photocurrent onto an integrating capacitor, and once
per microsecond, in the pixel's own 10 ns row slot, a clock-gated current sink removes a fixed 80 fC packet if the
previous decision found the integrator above VREF. The same bit is driven onto the shared column line, and the
column logic counts ones per row. Full scale is 80 nA.

Because every packet is the same charge, the ones density is the photocurrent over full scale, apart from the
integrator's residue at the frame ends. The transistor benches score 128-cycle frames with the charge-balance count
N* = N + dV_int/dV_pkt, where dV_int is the integrator's change over the frame and dV_pkt the step of one packet
on the same pixel, so a short frame carries no quantization error.

## Block diagram

```
            row clock CLK (10 ns a microsecond, shifted by row)
                 |
   +-------------v-----------------------------------------------+
   | ladcol_pixel      ladcol_clkbuf --> EN, STB      (VDDS/VSSS) |
   |                                                              |
   | PD --> ladcol_integrator --VINT--> ladcol_comparator         |
   |        (M1/M2 mirror,     ^        (preamp on VDD/VSS,       |
   |         C_int, reset)     |         latch on STB)            |
   |        (VDD/VSS)          |               | OUTP/OUTN        |
   |                           |        ladcol_dac                |
   |                           +------- (hold stage, BIT, sink    |
   |                                     under cascode switch)    |
   |                                           | BIT              |
   |                                    ladcol_coldrv --> COL     |
   |  decoupling: VCAS, VBD (MIM), VDD (MOS)      (VDDS/VSSS)     |
   +--------------------------------------------------------------+
        x 100 rows on COL, PIX_RST, PIX_RST_DARK, VREF, VRST, VBN, VBD,
                      VCAS, VDD, VSS, VDDS, VSSS, DGND
        row DARK_ROW (1): ladcol_pixel_dark, covered, RST from PIX_RST_DARK

   array:  NUM_COLUMNS (4) columns side by side on the same row clocks, PIX_RST,
           PIX_RST_DARK, bias and rails, every second column mirrored

        |quiet   sw.|sw.   quiet|quiet   sw.|sw.   quiet|
        0          160         320         480         640 um
          column 0    column 1    column 2    column 3
          as drawn    mirrored    as drawn    mirrored
        (sw.: switching side with COL; two column lines face each other at 160 and 480 um)

   foot:   ladcol_bias, one for the array (IREF 1 uA --> VBN VBD VCAS VREF VRST)
           ladcol_colrx, one a column (COL --> col[c])
           ladcol_rstdrv x 2 (logic --> PIX_RST, PIX_RST_DARK)
           ladcol_decimator (slot counter, counts per row of every column,
                             PIX_RST and PIX_RST_DARK sequences, each column's
                             dark ones and the cycles, read port by column and row)
```

The mirror, C_int, the comparator's preamp and the reset switch sit on the quiet rails VDD and VSS. The clock
buffer, the comparator's track stage and latch, the DAC's hold stage and the column driver draw their switching
current from their own rails VDDS and VSSS, so that it does not reach V_int through the shared rail resistance.
VSSS and DGND carry sources only, and every NMOS body and substrate tap is on VSS.

| Block | File | Function |
|---|---|---|
| ladcol_integrator | `cells/ladcol_integrator.spice` | PMOS mirror of eight 3 um x 18.75 um segments a device (450 um2), each two 1.5 um halves as drawn, 522 fF MIM integrator, reset to VRST, M2 steered to VSS in reset |
| ladcol_comparator | `cells/ladcol_comparator.spice` | lvt input preamp on a 1 uA tail, track stage and cross-coupled latch clocked by STB, latch nodes emptied at each pulse, NOR output buffers |
| ladcol_dac | `cells/ladcol_dac.spice` | hold stage transparent while EN is low, BIT forced low in reset, sink on VBD under a cascode switch driven between VSS and VCAS |
| ladcol_clkbuf | `cells/ladcol_clkbuf.spice` | EN from CLK, STB delayed about 1 ns by poly and MIM |
| ladcol_coldrv | `cells/ladcol_coldrv.spice` | tri-state driver of COL while EN and STB are high, output pair of 2 x 10 um and 2 x 3.5 um (low-Vt) for the drawn line's 4.8 pF |
| ladcol_pixel_core | `cells/ladcol_pixel_core.spice` | the blocks above, the reset complement, 400 fF of MIM on VCAS and on VBD, 420 fF of MOS decoupling on VDD, the wire loads between blocks, and V_int on a test port |
| ladcol_pixel | `cells/ladcol_pixel.spice` | the drawn cell: the core with its test port left inside, reset from RST, RST_DARK running through |
| ladcol_pixel_dark | `cells/ladcol_pixel_dark.spice` | the drawn cell of the covered dark row: the same core reset from RST_DARK, RST running through |
| ladcol_bias | `cells/ladcol_bias.spice` | VBN, VBD, VCAS, VREF and VRST for four columns from the 1 uA reference, IREF straight into the VBD diode, an 80 uA VRST follower tail and a 120 uA VCAS branch, 10.8 pF on each line |
| ladcol_colrx | `cells/ladcol_colrx.spice` | column receiver into the logic, one a column |
| ladcol_rstdrv | `cells/ladcol_rstdrv.spice` | PIX_RST and PIX_RST_DARK driver for the four columns, one instance each |
| ladcol_decimator | `rtl/ladcol_decimator.sv` | slot counter aligned by `sync`, PIX_RST sequence with guard cycle, a count per row of each of `NUM_COLUMNS` column lines (4), read port by column and row, `settled` after 4700 cycles, PIX_RST_DARK for the dark row, each column's dark ones and the shared cycles copied with each frame |

## Layout

![Pixel layout](layout/ladcol_pixel.png)

`layout/ladcol_pixel.py` draws the pixel converter with klayout.db and writes `build/gds/ladcol_pixel.gds`, and the
dark row's cell `build/gds/ladcol_pixel_dark.gds`. The cell is 160 um x 100 um, one row of the column, and carries
its share of every vertical line so that 100 cells abut. PIX_RST and PIX_RST_DARK run side by side on metal 3, and
the pixel's reset tracks cross both; the two cells differ only in the via that taps one of them. The
script holds its devices, their order and every connection as literal data, and reads no SPICE file, so LVS compares
two independent descriptions. Only `layout/lvs_netlist.py` reads the block files, to write the LVS schematic without
the estimated wire loads, which stay in the block files. `make layout` runs both, and `make layout-png` redraws the
picture above.

The quiet part (left) holds the DAC sinks in one row with a dummy at each end, the mirror in two rows under one
n-well, and C_int with the two bias decoupling capacitors. Each 3 um mirror segment is drawn as two 1.5 um halves,
so every step of the stack is placed A B B A about the row centre, steps A to D in the lower row and E to H in the
upper. The script stops the build if any step's M1 and M2 centroids, the two devices' centroids, or the sink units'
centroid are more than 0.1 um off the row centre. The gate drive of the DAC's cascode runs beside the reset lines,
with quiet tracks between it and V_int and the mirror output. A tie ring, with metal 1 on all four sides and tied to
VSS at six points about 40 um from C_int, separates the quiet part from the switching part (right): comparator,
clock buffer, hold stage and column driver. `layout/couplings.py` lists the extracted coupling onto V_int, the
mirror output and PD from every net that swings rail to rail.

Every second column of the array is the cell mirrored about its vertical axis, so columns meet quiet edge to quiet
edge and switching edge to switching edge. The row clock runs on metal 2 across the whole cell, above the quiet side,
and joins the neighbours' at both edges, PD ends 0.55 um inside the quiet edge, and the VSSS strip reaches the
switching edge, where it merges with the mirrored neighbour's. `make wide-extract` draws a row of three cells, the
middle one mirrored (`layout/ladcol_pixel.py --row`), runs the kit's KLayout DRC deck on it, extracts it with Magic,
lists the capacitance between the columns' own nets at each edge, and checks that the column bench carries the
extracted coupling between the two column lines (`layout/wide_extract.py`).

`signoff run signoff/ladcol_pixel.toml` checks both drawn cells with KLayout's and Magic's DRC, LVS with netgen and
extraction with Magic, runs the `pixel` bench on the extracted `ladcol_pixel` at each corner, and plants four layout
faults. One mirror finger on the wrong net must fail LVS, and so must a dark cell that taps PIX_RST instead of
PIX_RST_DARK. A and B swapped in one mirror step keeps LVS and DRC clean, so the
centroid check must stop the build. The layout script also checks that every diffusion and tap lies at least
0.125 um inside its implant (n/psd.5a and 5b), which the sign-off's DRC does not flag for a tap 0.105 um inside, so a
tap strip widened past its implant must stop the build (`tests/test_layout.py` applies the same two patches to a
copy).

## Results

The column figures below come from two kinds of run. "Schematic" is `signoff sim signoff/ladcol.toml column
--schematic --corner C`, which simulates the pixel's LVS netlist from `layout/lvs_netlist.py`: every block from its
hand-written SPICE netlist with junction areas, but without the estimated wire loads. "Extracted" is `make test` (`signoff run` of both configurations), in which the three converting pixels are
the drawn pixel extracted by Magic, and the bias block, receiver, reset driver and the other rows' loads are
schematics. The sign-off report labels those column rows "on the schematic", because the blocks at the column foot
have no layout. "Model" figures come from the real-number channel model in Icarus, whose parameters are taken at the
same corner from the block decks in `benches/model`, on the blocks' schematics with their estimated wire loads.

| Row | Limit | Run | tt | ss | ff |
|---|---|---|---|---|---|
| N*(60 nA)/N*(10 nA) | 5.88 to 6.12 | schematic, one-column bench before the array and the driver's resize | 6.0024 | 6.0089 | 6.0008 |
| N*(60 nA)/N*(10 nA), column A of the two-column bench | 5.88 to 6.12 | extracted | 6.0204 | 6.0176 | 6.0170 |
| N*(4 nA)/N*(60 nA) | 0.0640 to 0.0693 | schematic, one-column bench before the array and the driver's resize | 0.066715 | 0.066600 | 0.066719 |
| N*(4 nA)/N*(60 nA), column A | 0.0640 to 0.0693 | extracted | 0.066492 | 0.066460 | 0.066563 |
| count errors, three rows | 0 | both | 0 | 0 | 0 |
| count errors of column B beside A, three rows | 0 | extracted | 0 | 0 | 0 |
| row clock skew from columns A and B to the far columns | 0.25 ns in the bench | extracted | 5.2 ps | 5.2 ps | 5.2 ps |
| full scale | 76 to 84 nA, tt | schematic, one-column bench before the array and the driver's resize | 77.26 nA | 76.46 nA (not judged) | 78.69 nA (not judged) |
| full scale | 76 to 84 nA, tt | extracted | 80.07 nA | 79.82 nA (not judged) | 81.06 nA (not judged) |
| supply current per channel | 10 uA, tt | schematic, one-column bench before the array and the driver's resize | 4.74 uA | 4.29 uA (not judged) | 5.51 uA (not judged) |
| supply current per channel, a quarter of the bias block counted against each column, the drawn line's load on COL | 10 uA, tt | extracted | 8.18 uA | 8.08 uA (not judged) | 9.64 uA (not judged) |
| zero-input drift | 0.1 nA, ff | `make test`, drift bench on the schematic core | | | 0.0027 nA |
| bits caught wrong by kit flip-flops at the decimator's edge, two facing columns, far rows, 0 C and 70 C | 0 | `make test`, sampling bench, extracted | 0, 0 | 0, 0 | 0, 0 |
| far row's swing at the receiver's output after the row clock, 0 C and 70 C | 6 ns | as above | 3.97 ns, 4.06 ns | 5.89 ns, 5.68 ns | 3.01 ns, 3.20 ns |
| gain shift from 1.62 V to 1.98 V at 30 nA, 27 C | 3% | `make test`, supply bench on the schematic core | 0.249% | 0.352% | 0.199% |
| two-channel gain difference, worst of the 20 seeds | 3%, tt | `make test` at tt, `make match-spread` at ss and ff before the bias grew, match bench on the schematic core | 2.478% | 2.339% (not judged) | 2.283% (not judged) |
| two-channel gain difference, worst of 100 samples | | as above | 2.578% | 2.633% | 2.436% |
| two-channel gain difference, three standard deviations of 100 samples, C_int added | 2.5% aimed at | as above | 2.84% | 3.06% | 2.63% |
| 512-cycle ratio error, 10 to 60 nA against 60 nA | 4% | model, `make test` | 0.26% | 0.53% | 0.53% |
| 512-cycle ratio error, 4 nA against 60 nA | 10% | model, `make test` | 1.06% | 1.32% | 0.27% |
| endpoint INL, 4 to 60 nA, 4096 cycles (stretch) | 0.5% of full scale | model, `make test` | 0.015% | 0.021% | 0.016% |
| 512-cycle ratio error with dark current, corrected with n_d, 10 to 60 nA against 60 nA | 4% | model, `make test` | 0.43% | 0.53% | 0.56% |
| 512-cycle ratio error with dark current, corrected with n_d, 4 nA against 60 nA | 10% | model, `make test` | 1.51% | 1.32% | 0.21% |
| the same, uncorrected, 10 to 60 nA against 60 nA | printed only | model, `make test` | 0.26% | 0.53% | 9.95% |
| the same, uncorrected, 4 nA against 60 nA | printed only | model, `make test` | 1.06% | 1.32% | 29.58% |
| N*(30 nA), model against the drawn pixel | 1.5% | model and extracted, `make test` | 0.56% | 1.17% | 0.34% |
| dark pixel's current from its N* against its diode's, 128 cycles, in units of 2% + 2 pA | 1 | `make test`, dark bench on the schematic core | 0.035 | 0.039 | 0.077 |
| N*(4 nA) with the kit photodiode less the dark pixel's N*, against N*(4 nA) with no dark current | 1% | as above | 0.129% | 0.171% | 0.090% |
| the same without the correction | printed only | as above | 0.369% | 0.188% | 31.9% |
| N*(4 nA)/N*(60 nA), two drawn pixels alone (drawn pixel's configuration) | 0.0640 to 0.0693 | extracted, `make test` | 0.066743 | 0.066686 | 0.066801 |
| V_int above VRST's rest level when PIX_RST falls, four columns dumped through one reset driver | 1 mV | `make test`, bias bench on the schematic | 0.047 mV | 0.428 mV | 0.074 mV |
| smallest Vds beyond Vdsat of the bias block's current copies | 0.05 V | `make test`, bias bench on the schematic | 0.352 V | 0.091 V | 0.451 V |

| Logic and flow | Limit | Run | Figure |
|---|---|---|---|
| logic bench, failed checks | 0 | Icarus, `signoff sim signoff/ladcol.toml logic`, four columns | 0 |
| outputs unknown after reset | 0 | as above | 0 |
| routing violations | 0 | OpenROAD flow, `make test`, flow bench on 4 cores, four columns | 0 |
| clock period | 10 ns | as above | 10 ns |
| derate, early and late | 5% | as above | 5% |
| setup and hold slack, slow corner (ss, 100 C, 1.60 V) | 0 ns | as above | 0.36 ns, 0.44 ns |
| setup and hold slack, fast corner (ff, -40 C, 1.95 V) | 0 ns | as above | 1.86 ns, 0.08 ns |

The flow bench runs the stock flow on 4 cores inside the sign-off, and `flow/run.py` reads its figures from the
flow's own reports. `make flow` runs the same script outside the sign-off. At four columns the decimator has 10,794
flip-flops, and the flow took 21.6 minutes of wall time and 54 CPU minutes on 3 cores (run 2 of `doc/attempts.rst`,
"Decimator flow at four columns"), and 29.3 minutes on 4 cores inside the CI run below. The constraints give the
column lines 8.5 ns of input delay, which is the sclk edge of the slot before plus the 6 ns by which the sampling
bench requires a far row's swing at the receiver's output, and every other input 2 ns.

Both ratios sit within half of their tolerance at every corner, on the schematic and with the drawn pixel: 5.94 to
6.06 and 0.06533 to 0.06800. The largest supply shift is 0.352%, at ss, against the 1.5% that the design aims at. It was 1.01% in the CI run before the cascode switch, its drivers and the sinks were resized for matching, and which of those changes lowered it has not been traced. The match
row runs at tt in the sign-off on the 20 seeds that are samples 1 to 20 of `make match-spread`. The match figures
above come from that target's run of 100 samples a corner on the schematic, after the cascode switch, its gate
drivers and the packet's NAND were grown and the sink units trimmed to 2.37 um. Before that growth the same run gave
three standard deviations of 3.65% at tt, 4.75% at ss and 3.17% at ff, and single samples of 3.578% at tt and
4.486% at ss. The design aims at three standard deviations under 2.5%, which is not met at any corner: the mirror
(about 0.52%) and the sinks (about 0.69%) are what remains, and neither can grow in the present cell
(`doc/attempts.rst`, section "Match spread"). Every other figure above comes from the design after that growth.

The dark bench's rows come from its run in `make test` at each corner. The kit's n+/p-well photodiode of 100 um x 100 um passes 20.0 pA of dark current at tt, 0.77 pA at ss (0 C) and 1.28 nA at ff (70 C), so the uncorrected 4 nA count reads 32% high at ff, and the dark pixel's count takes that error out to 0.090%. After power-up the dark pixel's mirror carries an excess that falls to 0.049 pA at tt by 150 ms but is still 3.09 pA at ss (`doc/powerup.rst`).

With the same 30 nA in rows 0 and 99, `make row-position` gives N* of row 99 0.10% below row 0's at tt on the
schematic. The drawn pixel is 160 um x 100 um (16,000 um2), with zero DRC errors in KLayout and Magic and an LVS
match of 144 devices and 15 ports for each of the two cells in the pixel's sign-off, and every diffusion and tap at
least 0.125 um inside its implant by the layout script's own check. The planted layout faults fail LVS and stop the
build at the centroid and implant checks. The planted drift fault gates the DAC's cascode switch from the VCAS line instead of its
driver, and the drift bench then prints no figure, because V_int leaves its band (down to 0.620 V at ff). The
sign-off does not count a row that gives no figure as a catch, so the fault stands in `signoff/pending` as a tool
item, and `tests/test_drift_fault.py` requires the bench's refusal on a patched copy instead. The lvt cascode
switch planted before raised the drift at ff to only 0.0107 nA and could not fail the row (`doc/failures.rst`). The
model's planted fault, the mirror's output device drawn as one segment, fails the model's ratio rows. The
decimator's three, its slot counter one slot late, its dark accumulator on the row after the dark row and its count
read with the two column-select bits swapped, fail the logic bench.

The model meets the agreement row at every corner: 0.56% at tt, 1.17% at ss and 0.34% at ff against 1.5%, with the
mirror carried per current, the bias sized for four columns and the column driver resized for the drawn line. The
run before the driver's resize gave 0.62%, 1.17% and 0.34%, and the run before the bias grew 1.03%, 1.42% and
1.02%, and the CI run before the layout was redrawn from its own data and before the matching growth 0.15%, 0.11%
and 0.26%. The model converts as if each packet carried about 0.6% more charge than the drawn pixel's at tt (N* at
30 nA of 47.40 against 47.67). The model's packet deck drives the DAC's
inputs from ideal sources, while in the pixel the comparator drives the grown NAND, which is one candidate. The
cause has not been traced, and the margin stands in `signoff/pending` as a design target. The agreement first missed by 1 to 1.3 points, because the block files' wire-load estimates on the logic
nets were far below the extraction; they are now rounded from the extraction, and `make wire-loads` finds none of
the 41 nets more than 20% off (`doc/attempts.rst`, `doc/failures.rst`).

A column run at one corner with the extracted pixel took 9 to 10 CPU minutes on an 8-core AMD EPYC, one ngspice
thread with the decimator and its slot clock in Icarus, and 10.9 to 11.1 minutes of wall time inside the CI run
below, before column B was added. With the slot clock clocked from ngspice it took 17.4 CPU minutes at tt
(`doc/attempts.rst`). On the LVS netlist (`--schematic`) it takes about 6 minutes. The two-column bench took 12.4
to 14.0 CPU minutes at tt, 17.0 at ss and 11.9 at ff (`signoff sim`) with the bias block's units written out one
instance each, and takes 11.8 CPU minutes at tt alone with them as multiplied instances, 1.31 times the one-column
run, against the 1.2 times aimed at (`doc/attempts.rst`, `signoff/pending`). On the machine of the CI run below the
same bench took 24.0 CPU minutes at tt, and 22.3 with the column driver resized and the drawn line's load, two runs
at a time (`signoff sim`), and 34.2 to 38.5 minutes of wall time inside the CI run.

The column driver and the receiver are sized for the drawn line, 48 fF a row or 4.8 pF over 100 rows, with the
facing column's line swinging the other way: in the sampling bench a far row's swing reaches the receiver's output
5.89 ns after the row clock at ss and 0 C, 1.61 ns before the decimator's edge (`doc/datasheet.rst`, "Column line
timing"). The column bench carries that load, which raises the supply current per channel at tt to 8.18 uA from the
5.12 uA of the run with the plan's lighter line, because row 0's driver charges the whole line in most cycles.

## Running it

You need ngspice 45 with its XSPICE code models and `ivlng`, Icarus Verilog 13, Magic, netgen, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys with `read_slang`), Python 3 with numpy, pytest, matplotlib and the
`klayout` module, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`.

The main job draws the pixel, then runs the column at the typical corner with the extracted pixel and prints each
row's count, N* and the ratios:

```
make column
```

The tests run the measurement code's unit tests and the decimator's directed testbench, then the whole sign-off of
both configurations, `signoff/ladcol.toml` (the column) and `signoff/ladcol_pixel.toml` (the drawn pixel), side by
side, over every corner and mismatch sample:

```
make test
```

Both commands install the Python packages they import, draw the pixel and compile the decimator for the
co-simulation first. CI runs `.ci/run`, which also installs `make`, prints `signoff/pending` and then calls
`make test`. It fails when either configuration ends in SIGNOFF FAIL. A whole CI run on a clean clone with an
empty HOME, of the layout as now drawn, took 49.4 minutes of wall time and 282 CPU minutes on an 8-core AMD EPYC,
the flow bench included. It ended in SIGNOFF OPEN for the column, with all 20 locked rows and the nine rows of the
project's own met, and five of the six planted faults caught, and in SIGNOFF PASS for the drawn pixel, with its four
layout faults caught. The one fault not counted, the cascode switch gated from VCAS, makes the drift bench refuse to
print a figure, which the sign-off does not count as a catch; it stands in `signoff/pending` as a tool item. The
extracted, model, dark, bias, sampling and flow figures above come from the clean-clone run before it (51.2 minutes,
295 CPU minutes), whose layout had the tap strips at the matched rows' ends 0.04 um wider. Against it, the latest
run's N*(60)/N*(10) moved from 6.0204 to 6.0202 at tt, N*(4)/N*(60) from 0.066460 to 0.066464 at ss, and the
worst valid time from 5.89 to 5.887 ns; the other figures were not compared one by one. A further clean-clone run,
after the layout script came to draw each tap with its implant (the same merged shapes on every layer), took 51.6
minutes and 308 CPU minutes, with column runs of 36.9 to 38.6 minutes, and gave the same verdicts and the same
three figures. The clean-clone runs before the column driver was resized took
31.2 and 32.0 minutes and 164 and 161 CPU minutes, on a machine on which the column bench ran about twice as fast.
The column bench has a 70-minute time-out and the flow bench a 60-minute one (Time in CI).

### Time in CI

CI has 120 minutes for `.ci/run` on the submitting machine, which has 8 cores now and may have 2 later. The run aims
at 30 minutes on 8 cores and about 200 CPU minutes, with every bench inside half of its time-out. `make signoff`
gives the drawn pixel's configuration one job and the column's configuration the rest (at least two jobs), so `-j 1`
and `-j 7` on 8 cores and `-j 1` and `-j 2` on 2. The flow bench runs on half the cores by itself.

| Run | Wall time | CPU time |
|---|---|---|
| `.ci/run`, clean clone, empty HOME, 8-core AMD EPYC | 49.4 min | 282 min |
| pytest inside it, three processes, the longest the refusals of the drift, bench and neighbour tests | 5.2 min | |
| column configuration's rows (`spec`) | 36.2 min | |
| column configuration's faults | 7.8 min | |
| drawn pixel's rows (`spec`), beside the column's | 17.5 min | |
| one column run inside it (tt, ss, ff), two columns, from its log's creation to its last write | 34.4 to 36.1 min, against a 70-minute time-out | |
| one sampling run inside it (tt, ss, ff, each at 0 C and 70 C) | 2.4 to 4.9 min, against a 20-minute time-out | |
| one dark run inside it (tt, ss, ff) | 7.7 to 8.8 min, against a 30-minute time-out | |
| the flow inside it, four columns, from its first file to its last | 27.2 min, against a 60-minute time-out | |
| the two-column bench at tt, two runs at a time (`signoff sim`) | 22.3 min | 22.3 min |

The run misses its 30-minute aim by 19 minutes and its 200 CPU minutes by about 82. Its longest path is the column
bench at ss, and then the faults. The column run at ss took 36.1 minutes, past half of its 70-minute time-out. On the machine of this run the column bench as it stood before the driver's
resize took 24.0 CPU minutes at tt, twice the 11.8 minutes measured for it on the machine of the earlier runs, and
22.3 minutes after the resize, so most of the growth comes from the machine. The sampling bench adds about 24 CPU
minutes in six runs. On a 2-core machine the 282 CPU minutes would take about 145 minutes of wall time, past CI's
120; that figure is an estimate, not a run. The gap stands in `signoff/pending`.

pytest runs `tests/test_dark_refusal.py`, and `tests/test_drift_fault.py` with `tests/test_bench_refusal.py` and
`tests/test_neighbour_refusal.py`, as two more processes beside the rest, because those files run whole benches on
planted copies and took 4.5 of the 5.9 minutes of a one-process pytest in the run before the neighbour's test was
added. That test runs the column bench to its stop in counted cycle 2, about a minute.

The CPU times of the single benches below come from runs of `signoff sim` on the same machine with at most two
ngspice runs at a time. The logic bench's come from its runs at four columns, clean and with each of the three
faults applied to a copy, and the flow's from run 2 of `doc/attempts.rst`, "Decimator flow at four columns".

| Configuration | Bench | Runs | Time-out | One run | All runs |
|---|---|---|---|---|---|
| column | column | tt, ss, ff | 70 min | 22.3 min at tt with the resized driver, two runs at a time, on the machine of the latest CI run (11.8 min alone on the machine of the earlier runs, and 9.0 to 9.8 min for one column before) | about 70 min |
| column | sampling | tt, ss, ff, each at 0 C and 70 C | 20 min | 2.8 to 4.9 min inside the latest CI run | about 24 min |
| column | match | 20 samples at tt, ss, ff | 30 min | 9 to 11 s | 10 min |
| column | supply | tt, ss, ff | 30 min | 9 s | 0.5 min |
| column | dark | tt, ss, ff | 30 min | 2.5 to 2.6 min | 7.7 min |
| column | drift, and the cascode_gate fault | ff, twice | 30 min | 1.7 min | 3.4 min |
| column | model, and the mirror_stack fault | tt, ss, ff, twice | 30 min | 2.3 to 2.6 min | about 15 min |
| column | agreement | tt, ss, ff | 30 min | 3.1 min | 9.3 min |
| column | logic, and the slot_late, dark_row and column_swap faults, four columns | 4 | 30 min | 50 to 64 s | about 4 min |
| column | flow, four columns | 1 | 60 min | 54 min, 21.6 min of wall time on 3 cores | 54 min |
| pixel | pixel | tt, ss, ff | 20 min | 2.5 to 3.0 min | 8.4 min |
| pixel | DRC, LVS, extraction of both cells, mirror_finger, mirror_swap, implant_tap and dark_tap faults | 1 | | 10 s | 0.2 min |

These make targets run outside CI:

| Target | Runs |
|---|---|
| `make block BENCH=integrator CORNER=ss` | one block bench at one corner; the rows in `benches/blocks/blocks.toml` are the block budgets, printed without gating anything |
| `make row-position` | 30 nA in rows 0 and 99 of the column at tt, N* of the two rows within 0.3% |
| `make wide-extract` | three abutted cells of one row, the middle one mirrored: the kit's DRC deck, Magic's extraction, the coupling between neighbouring columns and the column bench's `cc_col` against it |
| `make wide-compare` | the column bench at tt on the extracted pixel with column B held low and switching, column A's ratios and N* within 0.3% of each other (`doc/datasheet.rst`) |
| `make powerup` | photodiode settling from power-up and from a long dark spell, at tt, ss and ff (`doc/powerup.rst`) |
| `make dark-settling` | the dark pixel's integrator from power-up to 150 ms with the kit photodiode, at tt, ss and ff (`doc/powerup.rst`) |
| `make mirror-corners` | the mirror bench at ss and ff |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and RC ranges (`doc/crossings.rst`) |
| `make crossings-column` | the column's full scale at ss and a 100 nA overrange in one row (`doc/crossings.rst`) |
| `make noise` | `.noise` on the integrator and the comparator's preamp, and the noise estimate of the 512-cycle counts (`doc/datasheet.rst`) |
| `make curves` | the datasheet's plots from the tables recorded in `doc/curves` |
| `make flow` | the decimator through the stock OpenROAD flow, with the figures of the flow rows |
| `make match-split` | the match bench's 20 seeds at tt, whole and with each device group's mismatch removed in turn (`doc/attempts.rst`) |
| `make match-spread` | the match bench with 100 samples at tt, ss and ff (`doc/attempts.rst`) |

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| column | `benches/column.sp` | 100-row column A with converting pixels in rows 0 (60 nA), 98 (4 nA) and 99 (10 nA), the other 97 rows as loads split between the foot and the far end, rail resistance per row for VDD, VSS, VDDS, VSSS and DGND, bias lines, receiver, reset driver and the decimator co-simulated in Icarus through `d_cosim` for two columns, its slot clock running inside the co-simulation; column B beside it, mirrored, with its own line, receiver and rails, and real clock buffers and column drivers in rows 0, 98 and 99 that drive 1, 0 and 1; the bias, reset and row clock lines carrying four columns' loads, and estimated coupling between A and B; 2 reset cycles, a guard cycle and 128 counted cycles |
| sampling | `benches/sampling.sp`, `python3 -m ladcol.sampling` | two facing 100-row columns with drawn pixels, extracted, in rows 96 to 99 at the far end and the drawn cell's COL load in every other row, A converting 0, 79, 79 and 0 nA there and B the opposite, each receiver into a kit `sky130_fd_sc_hd__dfxtp_1` clocked 7.5 ns after the row clocks reach the cells; the bits it catches against the bits driven and the latest swing at the receiver's output, at 0 C and 70 C; no figure unless the extracted cell loads COL within 5% of the bench's row load, the flip-flops sample within 20 ps of 7.5 ns and each line swings both ways from a rail against the opposite swing beside it |
| bias | `benches/bias.sp` | the bias block with four columns of 100 integrators dumped into VRST from 50 mV above the band top through their reset switches and one reset driver; V_int against VRST's rest level when PIX_RST falls two cycles later, every current copy's Vds beyond Vdsat, and VCAS under four columns of ones; no figure unless the integrators started at the band top, PIX_RST reached the rail and charge reached VRST |
| pixel | `benches/pixel.sp` | two drawn pixels, extracted, alone on the bias block and the reset driver, converting 60 nA and 4 nA over a 128-cycle frame, with no column line, no other rows and no decimator; N*(4 nA)/N*(60 nA) for `signoff/ladcol_pixel.toml` |
| drift | `benches/drift.sp`, `benches/drift_harness.sp` | two core pixels at zero input, clocked, from the release of the column's reset driver; the slope of V_int over 20 us scaled by the capacitance that a known 50 pA into the second pixel measures; no figure if V_int leaves VRST - 20 mV to VREF + 20 mV, PD did not start at VDD or PIX_RST did not fall |
| match | `benches/match.sp` | conversion gain of two core pixels at 30 nA on a shared bias with the other rows' loads, under mismatch, V_int held 0.1 V above VREF through the core's test port |
| supply | `benches/supply.sp` | conversion gain of one core pixel at 30 nA at 1.62 V and 1.98 V in one run |
| dark | `benches/dark.sp`, `python3 -m ladcol.dark_bench` | three core pixels on the column's bias and line loads over one 128-cycle frame: a covered dark pixel with the kit photodiode, never reset, a 4 nA pixel with the kit photodiode, and a 4 nA pixel with no dark current; the dark pixel's current from its N* against its diode's at the operating point, and the 4 nA pixel's N* less the dark pixel's against the dark-free one; no figure if a mirror left its operating point, V_int left its band or the dark pixel's reset line rose |
| row_position | `benches/row_position.sp` | the column bench with 30 nA in rows 0 and 99 |
| powerup | `benches/blocks/powerup.sp` | M2's settling time to 0.5% after power-up and after a long dark spell |
| model | `benches/model/*.sp`, `benches/model/channel_tb.sv`, `benches/model/dark_row_tb.sv`, `python3 -m ladcol.model` | mirror gain, Early voltage and V_0 at each current from 1 to 80 nA, C_int and the packet, the comparator's offset, VREF, VRST and the photodiode's dark current from block decks at the corner, then the channel model `model/ladcol_channel.sv` in Icarus: 512-cycle ratio errors and 4096-cycle endpoint INL without dark current, and 512-cycle ratio errors with dark current, uncorrected and corrected with the n_d of a free-running dark row over 64 frames |
| agreement | `benches/model/agreement_pixel.sp`, `python3 -m ladcol.agreement` | one drawn pixel, extracted, at 30 nA over a 128-cycle frame against the channel model with the same corner's parameters |
| logic | `benches/logic/*.sv`, `python3 -m ladcol.logic` | the decimator at four columns around 400 channel models, 100 on each model column line with currents of their own, every row of every column read back, with frames of 128, 512 and 4096 cycles, a late `sync`, a planted guard-cycle 1 and the settling flag, the dark rows at 70 C leakage and above on their own reset line with their copies, their wrap and the corrected counts, then the reset test for unknown outputs |
| flow | `flow/config.mk`, `flow/constraint.sdc`, `flow/corner_slack.tcl`, `flow/run.py` | the stock OpenROAD flow on sky130hd at a 10 ns clock with the slow and fast Liberty corners and 5% derates, figures read from the flow's own reports |

`python3 -m ladcol.column` reads the column bench's waveforms and prints N, dV_int, dV_pkt and N* for each row, the
count check and the supply current. The count check compares, in every counted slot, the DAC packet, the column line
at the slot clock's edge and the decimator's sampled bit, and compares the decimator's counts with the column's. The
slot clock's edges are placed from the decimator's slot mark, so they are the edges that the decimator ran on. The
co-simulation shows the decimator's sampled bit only in the slots of rows 0, 98 and 99, because the bench leaves the
column line floating in the other rows' slots, and it stops the run if the bit shown there ever differs from the
decimator's own sample (`tests/test_cosim_wrapper.py` plants a stale bit in slot 0). That stop ends the Icarus side
only, and ngspice runs on to the end of the transient.

With `--neighbour 0:1,98:1,99:0` the measurement also checks column B. In every pulse of B's rows the bit driven and
B's line at the slot clock's edge must equal the bit that a pixel at 80, 0 and 80 nA decides (0 in the guard pulse,
and 0 in row 0's first counted pulse, whose decision falls 12 ns after the release), and the decimator's counts of B
must equal the count of those bits. B's line must end every pulse within a tenth of the supply of a rail and end
pulses at both rails in the counted cycles, every read of B must be there, and the row clocks must reach the far
columns within 0.25 ns of A and B, or no figure is given. The deck itself stops in counted cycle 2 when B's line has
not swung (`tests/test_neighbour_refusal.py`).

## Documents

- `doc/design_review.rst`: the findings on the plan and what covers each one.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/attempts.rst`: each run made on the column rows, matching and row position, with its change and figures.
- `doc/powerup.rst`: photodiode settling, `SETTLE_CYCLES`, the dark pixel's settling after power-up, and the mirror at the process corners.
- `doc/crossings.rst`: the block benches and the column at the crossings of the operating ranges.
- `doc/datasheet.rst`: the user guide, with ports, operating conditions, results, curves and the noise estimate.
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
