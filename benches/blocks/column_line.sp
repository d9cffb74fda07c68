* LADCOL column line bench

.param tslot=10n t0=20n cwire=330f

* one active row: clock buffer, column driver and the comparator on STB
.subckt active_row clk bit col vbn vref vdd_drv vdd vss
xclk clk en stb vdd vss vss ladcol_clkbuf
xdrv bit en stb col vdd_drv vss vss ladcol_coldrv
xcmp vref vref stb vbn outp outn vdd vss vdd vss ladcol_comparator
* DAC hold stage and cascode gate driver on EN
cen en vss 10f
coutp outp vss 3f
coutn outn vss 3f
.ends active_row

* ten idle rows: drivers off, as in every row outside its slot
.subckt idle_rows col vdd vss
x1 vss vss vss col vdd vss vss ladcol_coldrv
x2 vss vss vss col vdd vss vss ladcol_coldrv
x3 vss vss vss col vdd vss vss ladcol_coldrv
x4 vss vss vss col vdd vss vss ladcol_coldrv
x5 vss vss vss col vdd vss vss ladcol_coldrv
x6 vss vss vss col vdd vss vss ladcol_coldrv
x7 vss vss vss col vdd vss vss ladcol_coldrv
x8 vss vss vss col vdd vss vss ladcol_coldrv
x9 vss vss vss col vdd vss vss ladcol_coldrv
x10 vss vss vss col vdd vss vss ladcol_coldrv
.ends idle_rows

* supplies, one per active driver to take its charge
vdd vdd 0 {vdd}
vdd_a vdd_a 0 {vdd}
vdd_b vdd_b 0 {vdd}
vdd_c vdd_c 0 {vdd}

* bias stand-ins
ibn vdd vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbn vbn 0 10p
vref vref_src 0 0.75
rref vref_src vref 10k
cref vref 0 10p

* column line: 10 mm of the drawn 2.5 um metal 3 as ten pi sections, foot at col0
* Each section carries ten rows of the drawn cell's COL wiring, 33 fF a row.
r1 col0 col1 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r2 col1 col2 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r3 col2 col3 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r4 col3 col4 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r5 col4 col5 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r6 col5 col6 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r7 col6 col7 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r8 col7 col8 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r9 col8 col9 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
r10 col9 col10 sky130_fd_pr__res_generic_m3 w=2.5 l=1000
c0 col0 0 {cwire/2}
c1 col1 0 {cwire}
c2 col2 0 {cwire}
c3 col3 0 {cwire}
c4 col4 0 {cwire}
c5 col5 0 {cwire}
c6 col6 0 {cwire}
c7 col7 0 {cwire}
c8 col8 0 {cwire}
c9 col9 0 {cwire}
c10 col10 0 {cwire/2}

* 97 idle rows along the line
xi1 col1 vdd 0 idle_rows
xi2 col2 vdd 0 idle_rows
xi3 col3 vdd 0 idle_rows
xi4 col4 vdd 0 idle_rows
xi5 col5 vdd 0 idle_rows
xi6 col6 vdd 0 idle_rows
xi7 col7 vdd 0 idle_rows
xi8 col8 vdd 0 idle_rows
xi9 col9 vdd 0 idle_rows
xo1 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo2 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo3 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo4 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo5 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo6 0 0 0 col10 vdd 0 0 ladcol_coldrv
xo7 0 0 0 col10 vdd 0 0 ladcol_coldrv

* rows 97, 98 and 99 at the far end, slots A B C A B C from t0
* Each row pulses twice, 30 ns apart, to fit six slots in one short run.
vclk_a clk_a_src 0 pulse(0 {vdd} {t0-0.1n} 200p 200p 9.8n {3*tslot})
vclk_b clk_b_src 0 pulse(0 {vdd} {t0+tslot-0.1n} 200p 200p 9.8n {3*tslot})
vclk_c clk_c_src 0 pulse(0 {vdd} {t0+2*tslot-0.1n} 200p 200p 9.8n {3*tslot})
rclk_a clk_a_src clk_a 500
rclk_b clk_b_src clk_b 500
rclk_c clk_c_src clk_c 500

* bits from the hold stages, changed only while EN is low: A 1 1, B 0 0, C 1 0
vbit_a bit_a_src 0 {vdd}
vbit_b bit_b_src 0 0
vbit_c bit_c_src 0 pwl(0 {vdd} {t0+4*tslot} {vdd} {t0+4*tslot+0.2n} 0)
rbit_a bit_a_src bit_a 1k
rbit_b bit_b_src bit_b 1k
rbit_c bit_c_src bit_c 1k

xa clk_a bit_a col10 vbn vref vdd_a vdd 0 active_row
xb clk_b bit_b col10 vbn vref vdd_b vdd 0 active_row
xc clk_c bit_c col10 vbn vref vdd_c vdd 0 active_row

* receiver at the foot into a logic input
xrx col0 out vdd 0 ladcol_colrx
cout out 0 5f

* on-resistance: a driver held on, 100 uA drawn out of or pushed into COL
vbit_on1 bit_on1 0 {vdd}
vbit_on0 bit_on0 0 0
xon1 bit_on1 vdd vdd col_on1 vdd 0 0 ladcol_coldrv
xon0 bit_on0 vdd vdd col_on0 vdd 0 0 ladcol_coldrv
iload1 col_on1 0 100u
iload0 vdd col_on0 100u

* off-state load on COL: an idle driver under a 0 to VDD ramp
vramp ramp 0 pwl(0 0 {t0} 0 {t0+40n} {vdd})
xoff 0 0 0 ramp vdd 0 0 ladcol_coldrv

.ic v(col0)=0 v(col1)=0 v(col2)=0 v(col3)=0 v(col4)=0 v(col5)=0 v(col6)=0 v(col7)=0 v(col8)=0 v(col9)=0 v(col10)=0

.control
set num_threads=1
save col0 col10 out clk_a clk_b clk_c xa.en xa.stb col_on1 col_on0 vdd i(vdd_a) i(vdd_b) i(vdd_c) i(vramp)
tran 5p 90n 0 20p
echo "running: column line transient done"
let vsup = v(vdd)[0]
let half = vsup/2
let hi = 0.8 * vsup
let lo = 0.2 * vsup
let out_hi = 0.9 * vsup
let out_lo = 0.1 * vsup

* slot starts at the row clocks' 50 % points
meas tran ts0 when v(clk_a)=$&half rise=1
meas tran ts1 when v(clk_b)=$&half rise=1
meas tran ts2 when v(clk_c)=$&half rise=1
meas tran ts3 when v(clk_a)=$&half rise=2
meas tran ts4 when v(clk_b)=$&half rise=2
meas tran ts5 when v(clk_c)=$&half rise=2
let tstart = vector(6) * 0
let tstart[0] = ts0
let tstart[1] = ts1
let tstart[2] = ts2
let tstart[3] = ts3
let tstart[4] = ts4
let tstart[5] = ts5

* expected level and edge of each slot: rise, fall, rise, hold, fall, hold
let want = vector(6) * 0
let want[0] = 1
let want[2] = 1
let want[3] = 1
let edge = vector(6) * 0
let edge[0] = 1
let edge[1] = -1
let edge[2] = 1
let edge[4] = -1

* valid time at the foot and checks at 6 ns and 9 ns
let valid_max = 0
let errors = 0
let charge_max = 0
foreach k 0 1 2 3 4 5
  let ts = tstart[$k]
  let e = edge[$k]
  let w = want[$k]
  let valid = 0
  if e gt 0
    meas tran tcol when v(col0)=$&hi rise=1 td=$&ts
    meas tran tout when v(out)=$&out_hi rise=1 td=$&ts
    let valid = (tcol - ts) * 1e9
    if tout gt tcol
      let valid = (tout - ts) * 1e9
    end
  end
  if e lt 0
    meas tran tcol when v(col0)=$&lo fall=1 td=$&ts
    meas tran tout when v(out)=$&out_lo fall=1 td=$&ts
    let valid = (tcol - ts) * 1e9
    if tout gt tcol
      let valid = (tout - ts) * 1e9
    end
  end
  echo "slot $k: valid after $&valid ns"
  if valid gt valid_max
    let valid_max = valid
  end
  foreach check 6n 9n
    let tc = ts + $check
    meas tran vcol find v(col0) at=$&tc
    meas tran vout find v(out) at=$&tc
    if w gt 0
      if vcol lt hi
        let errors = errors + 1
      end
      if vout lt out_hi
        let errors = errors + 1
      end
    else
      if vcol gt lo
        let errors = errors + 1
      end
      if vout gt out_lo
        let errors = errors + 1
      end
    end
  end
  let tend = ts + 10n
  let row = $k % 3
  if row eq 0
    meas tran q integ i(vdd_a) from=$&ts to=$&tend
  end
  if row eq 1
    meas tran q integ i(vdd_b) from=$&ts to=$&tend
  end
  if row eq 2
    meas tran q integ i(vdd_c) from=$&ts to=$&tend
  end
  let charge = -q * 1e12
  echo "slot $k: driver supply charge $&charge pC"
  if charge gt charge_max
    let charge_max = charge
  end
end
echo "col_valid_ns = $&valid_max"
echo "col_errors = $&errors"
echo "col_charge_pc = $&charge_max"
let driver_ua = charge_max
echo "driver_ua_at_1mhz = $&driver_ua"
let col_cap = charge_max / vsup
echo "col_cap_pf = $&col_cap"

* driver on-resistance at 100 uA
meas tran von1 find v(col_on1) at=85n
meas tran von0 find v(col_on0) at=85n
let ron_up = (vsup - von1) / 100e-6
let ron_down = von0 / 100e-6
let ron = ron_up
if ron_down gt ron
  let ron = ron_down
end
echo "ron_up_ohm = $&ron_up"
echo "ron_down_ohm = $&ron_down"
echo "ron_ohm = $&ron"

* load of one idle driver on COL
let t_a = 25n
let t_b = 55n
meas tran iramp avg i(vramp) from=$&t_a to=$&t_b
let off_load = -iramp * 40e-9 / vsup * 1e15
echo "off_load_ff = $&off_load"
.endc
.end
