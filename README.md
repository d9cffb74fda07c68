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
   | ladcol_pixel      ladcol_clkbuf --> EN, STB                  |
   |                                                              |
   | PD --> ladcol_integrator --VINT--> ladcol_comparator         |
   |        (M1/M2 mirror,     ^        (preamp, latch on STB)    |
   |         C_int, reset)     |               | OUTP/OUTN        |
   |                           |        ladcol_dac                |
   |                           +------- (hold stage, BIT, sink    |
   |                                     under cascode switch)    |
   |                                           | BIT              |
   |                                    ladcol_coldrv --> COL     |
   +--------------------------------------------------------------+
        x 100 rows on COL, PIX_RST, VREF, VRST, VBN, VBD, VCAS, VDD, VSS, DGND

   column foot:  ladcol_bias (IREF 1 uA --> VBN VBD VCAS VREF VRST)
                 ladcol_colrx (COL --> logic)   ladcol_rstdrv (logic --> PIX_RST)
                 ladcol_decimator (slot counter, counts per row, PIX_RST sequence)
```

| Block | File | Function |
|---|---|---|
| ladcol_integrator | `cells/ladcol_integrator.spice` | PMOS mirror of eight 3 um x 18.75 um segments a device (450 um2), 522 fF MIM integrator, reset to VRST, M2 steered to VSS in reset |
| ladcol_comparator | `cells/ladcol_comparator.spice` | lvt input preamp on a 1 uA tail, track stage and cross-coupled latch clocked by STB |
| ladcol_dac | `cells/ladcol_dac.spice` | hold stage transparent while EN is low, BIT forced low in reset, sink on VBD under a cascode switch driven between VSS and VCAS |
| ladcol_clkbuf | `cells/ladcol_clkbuf.spice` | EN from CLK, STB delayed about 1 ns by poly and MIM |
| ladcol_coldrv | `cells/ladcol_coldrv.spice` | tri-state driver of COL while EN and STB are high |
| ladcol_pixel | `cells/ladcol_pixel.spice` | the blocks above and the reset complement |
| ladcol_bias | `cells/ladcol_bias.spice` | VBN, VBD, VCAS, VREF and VRST from the 1 uA reference, 10.8 pF on each line |
| ladcol_colrx | `cells/ladcol_colrx.spice` | column receiver into the logic |
| ladcol_rstdrv | `cells/ladcol_rstdrv.spice` | PIX_RST driver for the column |
| ladcol_decimator | `rtl/ladcol_decimator.sv` | slot counter aligned by `sync`, PIX_RST sequence with guard cycle, a count per row, read port |

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire loads),
simulated by `signoff sim signoff/ladcol.toml BENCH --corner CORNER` on the bench named. No layout exists yet, and
the channel model, its agreement row, the logic bench and the OpenROAD flow are not built. Those rows stand in
`signoff/pending`.

| Row | Limit | Bench | tt | ss | ff |
|---|---|---|---|---|---|
| N*(60 nA)/N*(10 nA) | 5.88 to 6.12 | column | 5.886 | 5.963 | 5.972 |
| N*(4 nA)/N*(60 nA) | 0.0640 to 0.0693 | column | 0.06869 | 0.06729 | 0.06716 |
| count errors, three rows | 0 | column | 0 | 0 | 0 |
| full scale | 76 to 84 nA, tt | column | 80.84 nA | 79.56 nA (not judged) | 82.19 nA (not judged) |
| supply current per channel | 10 uA, tt | column | 4.46 uA | 4.11 uA (not judged) | 5.06 uA (not judged) |
| zero-input drift | 0.1 nA, ff | drift | | | 0.0012 nA |
| two-channel gain difference, worst of 20 samples | 3% | match | 1.97% | 2.24% | 1.87% |
| gain shift from 1.62 V to 1.98 V at 27 C | 3% | supply | 1.94% | 1.76% | 1.95% |

The ratio rows pass at every corner, with a thin margin at tt. The 60 nA row reads about 1% low and the far rows about 1 to 2% high
against an ideal mirror, and part of that is the photodiode node still settling from the bench's first reset, with a
time constant of about 140 us at 4 nA. The column run at tt took 9 minutes of wall time on this machine, one ngspice
thread with the decimator in Icarus.

## Running it

You need ngspice 45 with its XSPICE code models and `ivlng`, Icarus Verilog 13, Python 3 with numpy and pytest,
GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job runs the column at the typical corner and prints each row's count, N* and the ratios:

```
make column
```

The tests run the measurement code's unit tests and the decimator's directed testbench, then the whole sign-off
over every corner and mismatch sample:

```
make test
```

Both commands install the Python packages they import and compile the decimator for the co-simulation first. CI
runs `.ci/run`, which also installs `make` and then calls `make test`. A whole CI run took 12 minutes on 8 cores
and ended in SIGNOFF OPEN, with every failing item on the pending list.

Block benches run outside CI, one bench at one corner, for example `make block BENCH=integrator CORNER=ss`.
The benches are `bias`, `integrator`, `dac_packet`, `comparator`, `column_line` and `decimator_cosim`, and their
rows in `benches/blocks/blocks.toml` are the block budgets, printed without gating anything.

## Benches

| Bench | Deck | What it measures |
|---|---|---|
| column | `benches/column.sp` | 100-row column with converting pixels in rows 0 (60 nA), 98 (4 nA) and 99 (10 nA), the other 97 rows as lumped loads, rail resistance per row, bias, receiver, reset driver and the decimator co-simulated in Icarus through `d_cosim`; 2 reset cycles, a guard cycle and 128 counted cycles |
| drift | `benches/drift.sp` | integrator with its DAC and switches at zero input, drift as an equivalent input current |
| match | `benches/match.sp` | conversion gain of two channels at 30 nA on a shared bias, under mismatch |
| supply | `benches/supply.sp` | conversion gain at 30 nA at 1.62 V and 1.98 V in one run |

`python3 -m ladcol.column` reads the column bench's waveforms and prints N, dV_int, dV_pkt and N* for each row, the
count check and the supply current. The count check compares, in every counted slot, the DAC packet, the column line
at the slot clock's edge and the decimator's sampled bit, and compares the decimator's counts with the column's.

## Documents

- `doc/design_review.rst`: the findings on the plan and what covers each one.
- `doc/failures.rst`: design failures met, with cause and fix.
- `doc/attempts.rst`: each run made on the column rows, with its change and figures.
- `signoff/pending`: every row not met yet and every part not built yet, with its reason.
