* LADCOL comparator and clock buffer bench

.param vref=0.75 cint=530f

* one pixel's clock buffer, comparator and their loads
.subckt channel clk vint vref vbn outp outn en stb vdd_clk vdd_cmp vdd vss
xclk clk en stb vdd_clk vss vss ladcol_clkbuf
xcmp vint vref stb vbn outp outn vdd_cmp vss vdd_cmp vss ladcol_comparator
xdrv vss en stb col vdd vss vss ladcol_coldrv
* DAC hold stage and cascode gate driver on EN
cen en vss 10f
* second gain stage inputs
coutp outp vss 3f
coutn outn vss 3f
* the pixel's wiring on these nets, as estimated in cells/ladcol_pixel.spice
* (tests/test_wire_loads.py keeps the two alike)
cw_en en vss 35f
cw_stb stb vss 39f
cw_outp outp vss 13f
cw_outn outn vss 13f
cw_outp_outn outp outn 7f
ccol col vss 100f
.ends channel

* supplies
vdd vdd 0 {vdd}
vdd_clk1 vdd_clk1 0 {vdd}
vdd_cmp1 vdd_cmp1 0 {vdd}
vdd_lo vdd_lo 0 1.62
vdd_hi vdd_hi 0 1.98

* bias block stand-ins: VBN diode at 1 uA and VREF, each with 10 pF at the foot
ibn vdd vbn 1u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbn vbn 0 10p
vref_src vref_src 0 {vref}
rref vref_src vref 10k
cref vref 0 10p

* row clock: 10 ns at 50 %, 200 ps edges, behind 500 Ohm
vclk clk_src 0 pulse(0 {vdd} 100n 200p 200p 9.8n 1u)
vclk_lo clk_lo_src 0 pulse(0 1.62 100n 200p 200p 9.8n 1u)
vclk_hi clk_hi_src 0 pulse(0 1.98 100n 200p 200p 9.8n 1u)
rclk clk_src clk 500
rclk_lo clk_lo_src clk_lo 500
rclk_hi clk_hi_src clk_hi 500

* integrator nodes held through 1 GOhm
vlev1 lev1 0 {vref+2m}
vlev2 lev2 0 {vref-2m}
vlev3 lev3 0 {vref+5m}
vlev4 lev4 0 {vref-5m}
vlev5 lev5 0 0.6
vlev6 lev6 0 1.05
vlev7 lev7 0 {vref+5m}
vlev8 lev8 0 {vref-5m}
rint1 lev1 vint1 1g
rint2 lev2 vint2 1g
rint3 lev3 vint3 1g
rint4 lev4 vint4 1g
rint5 lev5 vint5 1g
rint6 lev6 vint6 1g
rint7 lev7 vint7 1g
rint8 lev8 vint8 1g
cint1 vint1 0 {cint}
cint2 vint2 0 {cint}
cint3 vint3 0 {cint}
cint4 vint4 0 {cint}
cint5 vint5 0 {cint}
cint6 vint6 0 {cint}
cint7 vint7 0 {cint}
cint8 vint8 0 {cint}

* channels; 7 and 8 run at 1.62 V and 1.98 V
x1 clk vint1 vref vbn outp1 outn1 en1 stb1 vdd_clk1 vdd_cmp1 vdd 0 channel
x2 clk vint2 vref vbn outp2 outn2 en2 stb2 vdd vdd vdd 0 channel
x3 clk vint3 vref vbn outp3 outn3 en3 stb3 vdd vdd vdd 0 channel
x4 clk vint4 vref vbn outp4 outn4 en4 stb4 vdd vdd vdd 0 channel
x5 clk vint5 vref vbn outp5 outn5 en5 stb5 vdd vdd vdd 0 channel
x6 clk vint6 vref vbn outp6 outn6 en6 stb6 vdd vdd vdd 0 channel
x7 clk_lo vint7 vref vbn outp7 outn7 en7 stb7 vdd_lo vdd_lo vdd_lo 0 channel
x8 clk_hi vint8 vref vbn outp8 outn8 en8 stb8 vdd_hi vdd_hi vdd_hi 0 channel

* start every latch on the decision opposite to its input: the latch nodes, and the
* buffered outputs that follow them
.ic v(x1.xcmp.lat_p)=0 v(x1.xcmp.lat_n)={vdd} v(x2.xcmp.lat_p)={vdd} v(x2.xcmp.lat_n)=0
.ic v(x3.xcmp.lat_p)=0 v(x3.xcmp.lat_n)={vdd} v(x4.xcmp.lat_p)={vdd} v(x4.xcmp.lat_n)=0
.ic v(x5.xcmp.lat_p)={vdd} v(x5.xcmp.lat_n)=0 v(x6.xcmp.lat_p)=0 v(x6.xcmp.lat_n)={vdd}
.ic v(x7.xcmp.lat_p)=0 v(x7.xcmp.lat_n)=1.62 v(x8.xcmp.lat_p)=1.98 v(x8.xcmp.lat_n)=0
.ic v(outp1)=0 v(outn1)={vdd} v(outp2)={vdd} v(outn2)=0
.ic v(outp3)=0 v(outn3)={vdd} v(outp4)={vdd} v(outn4)=0
.ic v(outp5)={vdd} v(outn5)=0 v(outp6)=0 v(outn6)={vdd}
.ic v(outp7)=0 v(outn7)=1.62 v(outp8)=1.98 v(outn8)=0

.control
set num_threads=1
save clk en1 stb1 stb2 en7 stb7 en8 stb8 vint1 vint2 vint3 vint4 vdd
+ outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6 outp7 outn7 outp8 outn8
+ i(vdd_clk1) i(vdd_cmp1)
tran 10p 2.25u 0 50p
echo "running: comparator bench transient done"
let vsup = v(vdd)[0]
let half = vsup/2

* decisions after each of the three pulses
let expect = vector(8) * 0
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 0
let expect[5] = 1
let expect[6] = 1
let expect[7] = 0
foreach ch 1 2 3 4 5 6 7 8
  let diff$ch = v(outp$ch) - v(outn$ch)
end
let wrong = 0
let swing_min = 10
foreach pulse 0 1 2
  let tcheck = 150n + $pulse * 1u
  foreach ch 1 2 3 4 5 6 7 8
    meas tran sep find diff$ch at=$&tcheck
    let idx = $ch - 1
    let want = expect[idx]
    let got = sep gt 0
    if abs(sep) lt 1
      let wrong = wrong + 1
      echo "channel $ch pulse $pulse: outputs only $&sep V apart"
    else
      if got ne want
        let wrong = wrong + 1
        echo "channel $ch pulse $pulse: wrong decision"
      end
    end
    if abs(sep) lt swing_min
      let swing_min = abs(sep)
    end
  end
end
echo "decisions_wrong = $&wrong"
echo "output_separation_min_v = $&swing_min"

* kickback: V_int after one STB pulse minus V_int before it
let kick_max = 0
let kick_hi = -1
let kick_lo = 1
let peak_max = 0
foreach pulse 0 1 2
  let tbefore = 95n + $pulse * 1u
  let tafter = 200n + $pulse * 1u
  foreach ch 1 2 3 4
    meas tran vbefore find v(vint$ch) at=$&tbefore
    meas tran vafter find v(vint$ch) at=$&tafter
    meas tran vtop max v(vint$ch) from=$&tbefore to=$&tafter
    meas tran vbottom min v(vint$ch) from=$&tbefore to=$&tafter
    let peak = (vtop - vbefore) * 1e3
    if (vbefore - vbottom) * 1e3 gt peak
      let peak = (vbefore - vbottom) * 1e3
    end
    if peak gt peak_max
      let peak_max = peak
    end
    let kick = (vafter - vbefore) * 1e3
    if abs(kick) gt kick_max
      let kick_max = abs(kick)
    end
    if kick gt kick_hi
      let kick_hi = kick
    end
    if kick lt kick_lo
      let kick_lo = kick
    end
  end
end
let kick_fc = kick_max * 530e-3
let kick_spread = kick_hi - kick_lo
echo "kickback_mv = $&kick_max"
echo "kickback_fc = $&kick_fc"
echo "kickback_spread_mv = $&kick_spread"
echo "kickback_peak_mv = $&peak_max"

* decision time from STB falling to outputs 90 % of VDD apart
let thr = 0.9 * vsup
let decision_max = 0
foreach pulse 1 2 3
  meas tran tstb1 when v(stb1)=$&half fall=$pulse
  meas tran tdec1 when diff1=$&thr td=$&tstb1 rise=1
  meas tran tstb2 when v(stb2)=$&half fall=$pulse
  meas tran tdec2 when diff2=-$&thr td=$&tstb2 fall=1
  let d1 = (tdec1 - tstb1) * 1e9
  let d2 = (tdec2 - tstb2) * 1e9
  if d1 gt decision_max
    let decision_max = d1
  end
  if d2 gt decision_max
    let decision_max = d2
  end
end
echo "decision_ns = $&decision_max"

* clock buffer timing on the second pulse
meas tran tclk_r when v(clk)=$&half rise=2
meas tran tclk_f when v(clk)=$&half fall=2
meas tran ten_r when v(en1)=$&half rise=2
meas tran ten_f when v(en1)=$&half fall=2
meas tran tstb_r when v(stb1)=$&half rise=2
meas tran tstb_f when v(stb1)=$&half fall=2
let en_delay = (ten_r - tclk_r) * 1e9
let stb_delay_rise = (tstb_r - ten_r) * 1e9
let stb_delay_fall = (tstb_f - ten_f) * 1e9
let en_width = (ten_f - ten_r) * 1e9
let stb_width = (tstb_f - tstb_r) * 1e9
let en_width_error = (en_width - (tclk_f - tclk_r) * 1e9) * 1e3
echo "en_delay_ns = $&en_delay"
echo "stb_delay_rise_ns = $&stb_delay_rise"
echo "stb_delay_fall_ns = $&stb_delay_fall"
echo "en_width_ns = $&en_width"
echo "stb_width_ns = $&stb_width"
echo "en_width_error_ps = $&en_width_error"

* EN width at 1.62 V against 1.98 V
meas tran ten7_r when v(en7)=0.81 rise=2
meas tran ten7_f when v(en7)=0.81 fall=2
meas tran ten8_r when v(en8)=0.99 rise=2
meas tran ten8_f when v(en8)=0.99 fall=2
let en_width_shift = ((ten8_f - ten8_r) - (ten7_f - ten7_r)) * 1e12
echo "en_width_shift_ps = $&en_width_shift"
meas tran tstb7_r when v(stb7)=0.81 rise=2
meas tran tstb8_r when v(stb8)=0.99 rise=2
let stb_delay_lo = (tstb7_r - ten7_r) * 1e9
let stb_delay_hi = (tstb8_r - ten8_r) * 1e9
echo "stb_delay_1v62_ns = $&stb_delay_lo"
echo "stb_delay_1v98_ns = $&stb_delay_hi"

* supply currents of channel 1 over one cycle, and the idle comparator
meas tran q_clk integ i(vdd_clk1) from=1.05u to=2.05u
meas tran q_cmp integ i(vdd_cmp1) from=1.05u to=2.05u
meas tran i_idle avg i(vdd_cmp1) from=1.5u to=2.05u
let clkbuf_ua = -q_clk * 1e12
let comparator_ua = -q_cmp * 1e12
let tail_ua = -i_idle * 1e6
let latch_ua = comparator_ua - tail_ua
echo "tail_ua = $&tail_ua"
echo "comparator_avg_ua = $&comparator_ua"
echo "latch_avg_ua = $&latch_ua"
echo "clkbuf_avg_ua = $&clkbuf_ua"
.endc
.end
