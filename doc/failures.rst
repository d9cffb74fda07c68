Design failures
===============

Each note gives a failure met while the column was built, its cause, and the fix now in the sources.

Mirror gm/ID above its bound
----------------------------
A mirror stack of 2.5 um by 4 x 20 um gave gm/ID of 9.7 /V at 30 nA against the bound of 8.5 /V. Long pfet_01v8
devices in this PDK have a threshold near 1.0 V and stay in moderate inversion at tens of nA. Each mirror device is
now five 2 um by 20 um segments (200 um2), which gives 8.2 /V at tt and an overdrive of 0.29 V at 60 nA.

Packet 18% high with a one-to-one sink
--------------------------------------
With the pixel's sink a copy of an 8 uA diode, the packet was 94.7 fC instead of 80 fC. Each time the cascode
source rises, the sink draws about 20 fC of channel and junction charge on top of I x t. The VBD diode is now four
sink units fed 8 uA and the pixel's sink three units, so the packet is 80.8 fC at tt. The extra charge is the same
for every packet, so it sets full scale and does not add an error.

False drift from gmin
---------------------
The drift bench first showed about +3 pA, all of it the simulator's gmin across each junction on VINT. A gmin of
1e-15 made the operating point fail silently, so PD started low and V_int ran to the rail. The bench now uses a
gmin of 1e-13, starts PD at VDD, and gives no figure when PD did not start there.

Slow frame switch at ss
-----------------------
At zero input the frame switch, a standard-threshold PMOS gated at VSS, had only V_int as drive. At ss it took tens
of microseconds to charge M2's drain up to V_int, which read as -6 pA of drift. The frame switch is now a
pfet_01v8_lvt, which settles in under 0.5 us.

Output resistance lost in tolerances
------------------------------------
The mirror bench's output-resistance figure first sat at the level of abstol and gmin. The bench now runs with
abstol 1e-15, reltol 1e-6 and gmin 1e-15, and steps V_int by 0.15 V either side.

VCAS one volt too high
----------------------
The first VCAS branch stacked two diodes and gave 1.62 V, which left the sink's drain at about 0.8 V and the
cascode out of saturation near the band bottom. VCAS now comes from a replica of the pixel's cascode at its current
density, standing on 0.3 V of poly, so the sink's drain sits near 0.3 V at every corner.

Slot clock edges dominated the column run
-----------------------------------------
With the slot clock as an analog pulse source, its 200 edges a microsecond took about 2,500 time points a
microsecond, and the 12 us trial of the column took 94 s. The slot clock is now a d_osc logic source with an analog
copy for the measurement, which cut the time points by more than half.

Column run past its time-out, then time reversals
-------------------------------------------------
Even as a d_osc source, the slot clock put its edges on the analog time axis through the analog copy, and under
CI's load every column run passed its 40-minute time-out. Without the analog copy the run took 23 minutes, but the
Icarus shim reported 287 time reversals. A decimator output that changes inside an analog step longer than the
100 ps output delay makes d_cosim cut the step back to it, and when ngspice rejects the shortened step the shim
sees time run backwards. The slot clock now runs inside the co-simulation
(``benches/cosim/ladcol_decimator_sclk_cosim.sv``), two pulse sources put a time point 50 ps after each slot clock
edge where an output can change (slots 0 to 3, 98 and 99), and the measurement places the sample instants from the
decimator's slot mark. The column run at tt then printed no time reversal and took 11.1 CPU minutes, against 17.4
for the bench with the analog copy, with every locked figure within 0.01% of it (``doc/attempts.rst``).

At ff the same bench still gave two time reversals, at 0.3975 us and 132.3975 us, both at a slot-39 edge. Between
the driven slots the column line floats, and at 70 C the junction leakage of the off drivers pulls a low line up
through the receiver's threshold (about 1 V) in about 0.4 us, so the decimator's sampled bit changed there, at no
fixed slot and away from every time point.
The co-simulation now shows the sampled bit only at the edges of slots 0, 98 and 99, where the converting rows drive
the line and the measurement reads it, and holds it in between. The decimator itself still samples every slot.

Decimator vectors reversed
--------------------------
The first column deck wired d_cosim's brackets from bit 0 upwards. d_cosim puts the first node of a bracket on the
highest bit, so every logic signal landed on the wrong port. The deck now lists each bracket from its highest bit.

Held latch drew 27 uA
---------------------
The comparator's track pair keeps its gates high while the latch holds, so with its tail off it conducted from
OUTP to OUTN through the floating tail node. The outputs sat at 0.12 V and 1.58 V and the latch drew 27 uA. Switches
now cut the track amplifier from the latch while STB is low.

Latch decided against its input
-------------------------------
When STB fell, the track current stopped before the diode loads were cut, and charge left on those loads kept
flowing into the latch. The load carrying more current pulled its output up fastest and the latch flipped against
the input. A four-inverter chain from STB now makes non-overlapping phases: isolation opens before the latch is
powered, and the latch is released before isolation closes.

Column driver fought the clock buffer
-------------------------------------
ngspice net names are case-insensitive, so the column driver's internal net ``en`` was its port ``EN``. The
driver's enable inverter drove EN through every pulse, 430 fC a cycle. The internal nets are now ``enable`` and
``enable_b``.

STB delay of 2 ns on the falling edge
-------------------------------------
A long-channel PMOS in STB's restoring inverter put its switching threshold at 0.74 V, so the falling edge of the
RC delay was sensed late. The restoring inverter now has a PMOS of L 0.15 um and an NMOS of L 0.5 um, which puts the
threshold near half supply.

Column valid only at 6.8 ns
---------------------------
The first column driver had 590 Ohm of on-resistance and two gate delays after STB, so COL was valid only 6.8 ns
into the slot at tt. The output pair was widened and the pull-up gate became one NAND3 of BIT, EN and STB, which
gives 4.6 ns at tt and 5.83 ns at ss.

Far rows read high on 3.1 Ohm rails
-----------------------------------
With VDD and VSS drawn as 4 um of metal 2 (3.1 Ohm a row), each column driver's 2 mA edge moved the far rows'
local supply by about 0.2 V, and V_int of rows 98 and 99 jumped by 200 mV at every row 98 pulse. The far rows read
3 to 11% high. The column's VDD is now 30 um of metal 5 and VSS 30 um of metal 4 (0.1 and 0.16 Ohm a row), and
the photodiode's capacitance and current are returned to the row's own VSS, as the junction is.

Photodiode node kicked at the first reset
-----------------------------------------
The decimator's outputs are low at the operating point, so the column bench started with every pixel out of reset
and V_int railed at VDD, which put M2 deep in triode. The first reset then pulled M2's drain down and dragged the
stack's channel charge onto PD. PD settles with a time constant of about 140 us at 4 nA, so the 4 nA row's mirror
current started 28% high and was still 2% high at the end of the frame. The bench now starts each V_int in the band
with ``.ic``, as it is in a running column.

Two-channel match offset by a missing line load
-----------------------------------------------
The first match bench hung only two channels on the bias. Channel A's sink, turning on in triode, kicked VBD by a
few millivolts, and channel B's packet 10 ns later came out 0.5% large in every sample. In the column VBD also
carries the other rows' sink gates, about 30 pF. The match bench now carries the other 98 rows' loads on VBD, VCAS,
VBN and VREF, and the nominal offset is 0.15%.

Far rows read high through the shared rails
-------------------------------------------
Even on rails of 0.1 and 0.16 Ohm a row, the column's far rows read N*(4 nA) 2.3% and N*(10 nA) 1.3% high at tt.
Each pixel's clock buffer, latch, hold stage and column driver drew their switching current from the VDD and VSS
that also held the mirror and C_int, and about 0.1 fC a cycle reached the far rows' V_int. The switching part now
runs from its own rails VDDS and VSSS, and VDD has 420 fF of MOS decoupling in every pixel.

Foot row's packets large on a sagging VCAS
------------------------------------------
With bias lines of 1.2 kOhm, VCAS sagged about 6 mV at each far packet, and row 0's dV_pkt was 0.85% larger than
the far rows'. VCAS and VBD now have 400 fF of MIM in every pixel.

Bright column moved VCAS
------------------------
Each packet takes about 5 fC of gate charge from VCAS for good. On a 3 uA VCAS branch a column of bright pixels
(0.3 uA in all) moved VCAS by 51 mV and every packet by several percent. The column bench's lumped rows drew none
of it, so only the bias bench showed it. The VCAS branch now runs at 30 uA, which holds the shift to 5.4 mV at tt.

Sink diode as two series units read 7% high
-------------------------------------------
The VBD diode drawn as two sink units in series set every packet 7% high, because the upper unit's source sits
above its body and its threshold rises. The diode is now one sink unit lengthened to 10.6 um.

Lost packets in the match bench at ss
-------------------------------------
With V_int held at 0.825 V, 0.1 V above VREF at tt but less at ss, channel A gave no packet in 11 of the 20
samples at ss, so the gain difference read as a packet's worth. The held level was too close to VREF under
mismatch of the comparator's offset, and the bench's own second pulse did not always decide a 1. The cause was
not isolated further. The bench now holds V_int 0.1 V above VREF at every corner.

Extracted latch outputs slow at ss
----------------------------------
In the first drawn pixel the latch's outputs ran long, and their extracted load slowed the latch at ss. The latch
rows were reordered so that the outputs run short. The extraction now gives OUTP and OUTN about 20 fF each, against
the block file's estimate of 1 fF.

Packet 3% high on the extracted tail
------------------------------------
The extraction gave the DAC's cascode source (tail) 6.7 fF and V_int 60 fF, against the estimates of 1 fF and 0 fF.
Each packet charges the tail from the sink's side, so the packet at 0.75 V rose from about 80 to 82.7 fC at tt in
the DAC bench. The block files now carry the extracted loads as estimates.

False settling tail in the power-up bench
-----------------------------------------
With the mirror grown to eight segments a device, the power-up bench at tt showed M2's current at 10 nA still
0.35% high after 8 ms, while PD and every stack node had stopped moving. The tail changed with the time step
(1.2% with a 2 us limit in a copy of the deck, 0.12% with 0.5 us, 0.04% with 0.2 us, 0.01% with 0.1 us), so it was
the integration of the long stacks' charge and not the circuit. At ss the tail stayed at 1.1% even with 0.1 us,
because the run started with ``uic`` and the stacks' charge never matched their node voltages. The power-up case
now starts from the operating point at 0 V supply, with the photocurrent ramped with the supply, and the bench limits
the step to 0.1 us. Without ``uic`` a 2 us limit still leaves 0.05% at 8 ms, and 0.1 us leaves under 0.001%.

Drift bench lost its start at ff
--------------------------------
With the mirror grown to eight segments a device, the drift bench's operating point at ff left PD 0.5 V below VDD,
and the bench gave no figure, as it is written to do. Only PD had an initial condition, and the stacks' inner nodes
settled elsewhere. Every inner node of both stacks now starts at VDD as well, and the bench reads 0.0010 nA at ff.

Model's packet larger than the drawn pixel's
--------------------------------------------
The first agreement runs put the model's N*(30 nA) 2.6 to 2.8% below the extracted pixel's at every corner. The
packet deck of the model's parameters read 83.2 fC at tt, while the pixel converted as if its packet were 81.1 fC.
The block files' estimated wire loads had been checked against the extraction only on V_int and the DAC's tail. On
the logic nets they were a fifth to a fiftieth of the extracted wiring, the DAC's gate nets included, and the gate
edges of the cascode switch set part of the packet. Every estimate is now rounded from the extraction
(``make wire-loads`` compares them), and the model meets the agreement row at every corner.

STB delay doubled by the drawn wiring
-------------------------------------
With the extracted wiring in the block files, the comparator bench at tt gave STB 1.87 ns after EN rising and 1.60 ns
after EN falling, against the plan's 0.6 to 1.5 ns. The delayed node carries 12.5 fF of wiring beside the 12.5 fF
MIM capacitor. A later STB starts the column driver later in its slot and leaves less margin before the slot clock
samples COL. The delay resistor is shortened from 51 um to 23.25 um, three legs of 7.75 um in the drawn pixel, which
passes DRC and LVS as redrawn. The same bench then gives 1.11 and 0.91 ns at tt (``signoff sim
benches/blocks/blocks.toml comparator --corner tt``), where the plan's 1 ns centres the spread of the crossing corners.

Comparator kept its last decision with the drawn loads
------------------------------------------------------
With the wire loads rounded from the extraction, the comparator bench at ss_1v62_70c decided inputs 2 mV and 5 mV
from VREF the way of the previous decision in 9 of its 24 cases. The latch nodes were OUTP and OUTN themselves, with
about 20 fF of wiring to the DAC's hold stage, and the track amplifier lowers a node left high only with its tail
current: at the end of the pulse the nodes were still 90 mV apart against a tracked difference under 1 mV. The tail
was shortened from 4 um to 1 um, which cleared the bench as it then was, with 3 fF on each output. With the pixel's
own wiring on OUTP, OUTN, EN and STB added to the bench, as it now is, the same comparator still decided 2 mV and
5 mV inputs wrong at ss and at ss_1v62_70c, and 10 mV too at ss_1v62_70c (``build/sim/xm7``). The pixel bench at
ss_1v62_70c on the schematic still met both ratios with it, 5.978 and 0.06665 (``signoff sim
benches/crossings/crossings.toml pixel --corner ss_1v62_70c``), as a first-order loop absorbs a decision level that
follows the last bit. Two changes remove the memory. NOR buffers, enabled with the latch, now drive OUTP and OUTN,
so the long wires leave the latch nodes; alone they still gave wrong decisions at 2 mV and 5 mV at ss. A pair of
series NMOS on each latch node now empties it from STB_2 rising until ISO_B falls, so the track amplifier raises both
nodes from 0 V through its diode loads. A reset to VDDS in the same place was tried first and did not finish within
the window. With both changes the bench gives no wrong decision at tt and ss_1v62_70c, and at ss only the 2 mV
input below VREF is decided high, in all three pulses, which is an offset between 2 and 5 mV and not memory
(``build/sim/nor``). The latch's mean current grew to 0.71 uA at tt, against the 0.5 uA budget.

No slack per corner in the flow's final report
----------------------------------------------
The stock flow's final report gives the worst setup and hold slack over both Liberty corners together, so the flow
script could not read each corner's slack. ``flow/corner_slack.tcl`` now runs after the final report, through the
flow's own hook, and reports the worst endpoint of every corner and check into ``6_corner_slack.rpt``.

Flow stopped inside ABC in CI
-----------------------------
In a clean-clone CI run with an empty HOME, the flow bench's Yosys stopped for 20 minutes in its first ABC mapping.
ABC had written its result, and then Yosys waited on ABC's output while ABC waited on its input. Yosys drives
yosys-abc over a pipe and waits for the echo of each ``source`` command. With TERM unset, readline in yosys-abc
assumes an 80-column screen and scrolls any longer line sideways, so the echo lost its first word once the run
folder's long TMPDIR made the command 79 characters or more. A shell with TERM set, or a short TMPDIR, never showed
it. ``flow/config.mk`` now sets COLUMNS to 4096, which readline takes as the screen width, and ``flow/run.py``
stops the flow's whole process group after three hours and fails. Three synthesis runs and one whole flow run
under ``env -i`` with a long run folder finished with the setting, and five without it hung. The flow bench is back
in the sign-off.

Drift bench blind to a large leak
---------------------------------
With one sink's drain moved onto V_int (a 2 uA path), the drift bench at ff read 3.3e-5 nA and passed. V_int was
already at ground when the 20 us slope window opened, so its slope was zero, and nothing checked where V_int sat.
The slope was also scaled by C_int alone, which left out about 60 fF of V_int wiring. The bench now runs two core
pixels from the release of the column's reset driver, prints no figure if either V_int leaves VRST - 20 mV to
VREF + 20 mV, and scales the slope by the capacitance that a known 50 pA into the second pixel measures.
``make drift-leak`` runs the same bench at ff with a bench source drawing 2 uA from pixel A's V_int. In its run
V_int fell to -0.48 V, the slope over the window was -0.035 V/s (about 0.02 pA, the figure the former bench would
have printed), and the bench printed no drift figure, so the row fails.

Drift fault that could not fail its row
---------------------------------------
The first planted drift fault drew the DAC's cascode switch as ``nfet_01v8_lvt``, a slip made for headroom. At ff it
raised the drift from 0.0010 nA to 0.0107 nA, a tenth of the 0.1 nA limit, and drawn at L 0.15 um it still gave only
0.043 nA. The switch is the only device on V_int that sees Vgs = 0, and the kit's lvt device leaks tens of pA there.
The fault is now the switch's gate on VCAS instead of its driver's output, which leaves the sink drawing from V_int
between packets.

A refusal is not a catch
------------------------
In the clean-clone CI run the ``cascode_gate`` fault drove V_int at ff down to 0.620 V, below its band, and the
drift bench printed no figure, as it must. The faults check still reported no catch, because signoff counts a row
that gives no value as a crash and requires a planted fault to turn a passing row into a failing one. The bench
was not changed to print a figure outside its band. The fault stays open in ``signoff/pending`` as a tool item,
and ``tests/test_drift_fault.py`` stands in for it: it applies the patch to a copy, runs the drift bench at ff and
requires the band message with no figure (110 s on one core).

Schematic runs without the wire loads
-------------------------------------
The README described the column's ``--schematic`` runs as the block files with their estimated wire loads. Those
runs name the drawn pixel's schematic, ``build/lvs/ladcol_pixel.spice``, which holds the blocks without the wire
loads, and ngspice keeps the first definition of a subcircuit and ignores the later ones from ``cells/*.spice``.
The schematic figures are therefore those of the LVS netlist, and the documents now say so. In a ``--schematic`` run
of the agreement bench the model's block decks read the same copies, so its parameters differ from those of
``make test`` (a packet of 77.0 fC against 80.9 fC at ss), and that run says nothing about the model's agreement.
The runs in ``make test`` are not affected: the extraction replaces the pixel, and every block comes once, from its
block file.

One mirror gain for the whole band
----------------------------------
The channel model scaled every photocurrent by the mean of the mirror deck's gains over 4 to 60 nA and took one mean
Early voltage and V_0. A mirror whose gain moves with current then passed every model row: a made-up deck with the
gain rising from 0.95 at 4 nA to 1.05 at 60 nA gave ratio errors of 0.26% and 0.26%. C_int was also calibrated with
the mean gain rather than the gain at the packet deck's own current. The model now reads the gain, Early voltage
and V_0 at every current of the band (1 to 80 nA) and takes them at the photodiode's current, linear in log I, and
C_int is calibrated with the gain at the packet deck's photocurrent. The same deck now gives 6.20% and 10.67%, and
``tests/test_model.py`` requires both ratio rows to fail on it.

Dark deck stopped on its diode line
-----------------------------------
``benches/model/dark.sp`` placed the kit photodiode as a ``D`` device with ``pj``, but the kit defines
``sky130_fd_pr__diode_pw2nd_05v5`` as a subcircuit with ``area`` and ``perim``, and ngspice stopped with an error on
that line. The diode is now an ``X`` instance with ``area=1e4 perim=400``, and the deck reads 20.0 pA at tt. The
deck's note on bias sensitivity (1% a 100 mV at 27 C, 2 pA and 5% at 0 C) matched a sweep with the default gmin of
1e-12 S, which adds 1 pA a volt. With the deck's gmin of 1e-15 S the current moves under 0.1% from 0.55 V to 1.2 V at
0, 27 and 70 C (0.773 pA, 20.0 pA and 1.282 nA), and the note now says so.

Agreement bench stopped on the mirror band
------------------------------------------
With the mirror carried per current, the agreement bench printed each model parameter with a number format and
stopped on the band, which is a list, after the 3-minute transistor run at tt. The bench now prints each point of
the band on its own line. ``tests/test_agreement.py`` runs the model half with a whole parameter set, band included,
and requires that the model run without dark current, as the agreement deck's pixel has none.

Kit photodiode as a diode element
---------------------------------
The dark bench first placed the kit's photodiode as ``D... sky130_fd_pr__diode_pw2nd_05v5 area=1e4 pj=400``, and
ngspice stopped with "could not find a valid modelname". The kit's combined models, which the sign-off includes,
define the diode as a subcircuit with ``area`` and ``perim`` parameters. The benches now place it as ``X...
sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400``, which gives 20.0 pA at tt, 0.77 pA at ss and 1.28 nA at ff at
the dark pixel's PD, with gmin lowered to 1e-15. With the default gmin of 1e-12 each junction adds about 1 pA.

Dark diode's ammeter averaged over the frame
--------------------------------------------
The first dark bench read the diode's current as the mean of its ammeter over the frame, and got 3.6 pA where the
operating point gives 20.0 pA. The ammeter also carries the junction's displacement current at every bounce of the
row's VSS, spikes of up to 10 uA for a few nanoseconds. ngspice starts every breakpoint of the clocks with a
first-order step, so the trapezoidal integral of the saved points does not cancel those spikes, and 10 us windows
read anywhere from -22 pA to +20 pA. The bench now takes the diode's current at the operating point and refuses a
run in which the mirror left that point (Vsg more than 0.25 mV away over the frame, or PD moving by more than a
quarter of the tolerance's charge).

Dark pixel's V_int below its band at the frame start
----------------------------------------------------
The dark pixel is never reset, so nothing clears the bit that the operating point leaves in its hold stage. At ss
the operating point left the comparator's latch undecided (both nodes at 0.788 V) and at ff high, and either way BIT
was high, so the first pulse took a packet before any decision. With V_int started at 0.74 V this left it at
0.619 V at ss, below its band (0.651 V to 1.057 V), and the bench refused the run. Starting V_int above VREF took
a second packet from the first decision and left 0.610 V. The bench now starts the dark pixel's latch and hold
stage on a 0 with ``.ic`` and its V_int at 0.68 V, below VREF at every corner (0.709 V at ff) and inside the band.

Dark settling read from M2's ammeter
------------------------------------
The settling bench first read M2's excess from the ammeter that holds V_int. At ss (0 C, 0.78 pA of dark current)
that reading moved with the step limit by tens of picoamperes (66 pA and 89 pA at 20 ms, -60 pA and -26 pA at
50 ms, with 2 us and 0.25 us limits), while PD's path agreed to 1 uV. A negative excess while PD is still below its
level is not physical. The bench now reads the excess as M2's static current at PD's level, from a copy of the
integrator whose PD is driven from a source. The first operating point with gmin at 1e-15 failed at ss and ngspice
went on from a wrong one (62.8 nA in M2 against -11 nA in the diode). The bench now uses 1e-14 and gives no figure
unless the reference's M2 carries its diode's current within 5%.

VRST not settled with four columns on 64 uA
-------------------------------------------
Doubling the one-column VRST tail to 64 uA for four columns left V_int 1.9 mV above VRST's rest level when PIX_RST
fell at ss (``signoff sim signoff/ladcol.toml bias --corner ss``). The tail slews 230 pF of integrators at
0.28 V/us for about 1.4 us, and the follower's settling after it, with a time constant near 0.19 us, needs most of
the rest of the two reset cycles. The tail and the follower now have forty units, 80 uA, and leave 0.40 mV at ss
with 25 pC a column.

Abutted columns not joined, and PD against the edge
---------------------------------------------------
The first row of three cells, the middle one mirrored, had the row clock ending 0.05 um inside each cell's
switching edge, so two mirrored neighbours' clock tracks sat 0.1 um apart, neither joined nor spaced (m2.2), and
the row clock never crossed a quiet edge. PD likewise ended 0.05 um inside the quiet edge, where the mirrored
neighbour's PD ends too, and the VSSS strips of two switching edges sat 1 um apart (m5 spacing is 1.6 um). The row
clock is now a metal 2 line across the whole cell at y = 95 um, above the quiet side, joined to the clock buffer
by a metal 3 riser. PD ends 0.55 um inside the quiet edge, and the VSSS strip reaches the switching edge, where it
merges with the neighbour's. ``make wide-extract`` runs the kit's DRC deck on the row, which found two m2.2 and
one m5.2 violations in the first row and none now, and
``tests/test_wide_extract.py`` shows it failing when PD is moved back to the edge.

Column B's check read before its line settled
---------------------------------------------
The column bench's first check of column B read B's line from 5 ns into each of its slots and required it within a
tenth of the supply of the rail. Once B's gate loads were capacitors, the run at tt stopped there, with the line
still at 0.183 V 5 ns into row 99's slot, and at ss the line comes that close only about 8 ns in. The decimator
needs only half the supply at 7.5 ns. The deck now reads the line from 9 ns to the row clock's fall, where the
drivers are still on, the measurement reads it at the clock's fall, and the bits are read at the decimator's own
sample edge. A ``$fatal`` in the co-simulation was tried first as the early stop: Icarus stopped, but ngspice ran on
to the end and exited 0, so the deck stops with ngspice's own ``stop``, a check and ``quit 1``.

Column B's check with no time point
-----------------------------------
The column overrange deck stopped in counted cycle 2 as if B's line had not swung, reading 10 V in row 0's slot:
between 9 ns and 9.9 ns into that slot it had no time point, and the check's empty window held its fill value. The
window now ends at 9.95 ns, past the breakpoint where each row clock starts to fall at 9.9 ns, and the check fails
when a window holds no point.

Far rows' bits caught late at ss
--------------------------------
The column driver was sized for the plan's 2.5 pF line. The drawn cell puts 32 fF of wiring and 7 fF of junction on
COL in every row, about 3.9 pF over 100 rows, and the facing column's line swings the other way through 218 fF. With
that load in all 100 rows and a kit flip-flop clocked 7.5 ns into each slot, where the decimator samples, the
``sampling`` bench caught 6 of 16 far-row bits wrong at ss and 0 C and 3 of 16 at ss and 70 C (``signoff sim
signoff/ladcol.toml sampling --corner ss``, extracted pixel). The receiver's output switched up to 7.80 ns after
the row clock. At ss STB rises 2.0 ns after EN and the pull-down gate 0.7 ns after STB, the far end of the line then
took 3.2 ns to cross half supply and the foot 0.4 ns more, and the receiver followed the slow falling edge 0.95 ns
later, because its threshold sits below half supply. The column bench had not shown it, since it carried 1.5 pF of
line wiring and read the line at the slot clock's edge with an ideal threshold, and the decimator's constraints
took ``col`` as valid 8 ns before its edge.

The driver's output pair grew from 2 x 5 um to 2 x 10 um (pull-up) and from 2 x 1.4 um to 2 x 3.5 um (low-Vt
pull-down), the NOR's series PMOS from 2 um to 3 um, the NAND3's NMOS from 1.2 um to 1.8 um and the enable NAND's
from 0.42 um to 0.84 um, and the receiver's four devices doubled. The line now carries 48 fF a row, and the swing
reaches the receiver's output 5.89 ns after the row clock at ss and 0 C. The decimator's constraints give ``col``
8.5 ns of input delay, and the ``sampling`` bench holds the swing to 6 ns at every corner. The sizes came from these
runs of the bench at ss and 0 C, over three cycles, on a copy of its netlist with the extracted pixel's devices
resized in place:

.. list-table::
   :header-rows: 1

   * - Pull-up
     - Pull-down
     - NOR PMOS, NAND3 NMOS, enable NAND NMOS
     - Receiver
     - Latest swing at the receiver's output
   * - 2 x 5 um
     - 2 x 1.4 um
     - 2, 1.2, 0.42 um
     - as it was
     - 7.83 ns
   * - 2 x 5 um
     - 2 x 1.4 um
     - 2, 1.2, 0.42 um
     - doubled
     - 7.84 ns
   * - 2 x 8 um
     - 2 x 2.8 um
     - 3, 1.8, 0.42 um
     - doubled
     - 6.13 ns
   * - 2 x 10 um
     - 2 x 2.8 um
     - 3, 1.8, 0.42 um
     - as it was
     - 6.21 ns
   * - 2 x 10 um
     - 2 x 2.8 um
     - 3, 1.8, 0.84 um
     - doubled
     - 5.95 ns
   * - 2 x 10 um
     - 2 x 2.8 um
     - 3, 1.8, 0.84 um
     - first stage four times
     - 5.89 ns
   * - 2 x 10 um
     - 2 x 3.5 um
     - 3, 1.8, 0.84 um
     - doubled
     - 5.84 ns, the sizes taken
   * - 2 x 10 um
     - 2 x 4.2 um
     - 4, 2.4, 0.42 um
     - doubled
     - 5.82 ns

The receiver alone gained nothing on the slow line, and a pull-down of 4.2 um gained 0.02 ns for more junction on
every row.

Guard-cycle fault between time points at ff
-------------------------------------------
With the drawn line's load and the resized drivers, the column run at ff stopped on a time reversal at 3.3975 us,
a slot-39 edge of the guard cycle (``make test``). Both column lines float between the converting rows' slots, and
at 70 C the off drivers' leakage lifted them from VSS through the receivers' threshold 0.39 us after row 0 drove
them low. The decimator saw a 1 in the guard cycle and raised ``reset_fault`` at that edge, between the deck's time
points. The co-simulation wrapper now shows ``reset_fault`` only at the edges of slots 0, 98 and 99, as it shows
the sampled bit. The real column drives its line in every slot.

Tap strips short of their implant
---------------------------------
The tap strip that closes each matched row at its right end (the two mirror rows and the sink row, in both cells)
was 0.44 um wide inside an implant strip 0.65 um wide, so the implant enclosed it by 0.105 um on both sides,
against 0.125 um (n/psd.5b): four places in nsdm and two in psdm in each cell. The pixel's sign-off passed its DRC
with them. The strip is now 0.4 um wide, the width of its li, inside the same implant, and every tap is drawn
together with its implant from one set of corners (``tap()`` in the layout script).
``layout/ladcol_pixel.py`` now refuses to write a cell where any diffusion or tap lies less than 0.125 um inside
its implant, except along an edge that butts the other implant's diffusion or tap, and
``tests/faults/implant_tap.patch`` (the ``implant_tap`` fault of the pixel's sign-off, and ``tests/test_layout.py``)
shows it refusing the 0.44 um strip at the same six places.
