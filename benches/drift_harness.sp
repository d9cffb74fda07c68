* LADCOL drift harness

.param cpd=10.5p tcycle=1u tedge=200p
.param trelease={3u-2.5n}
* The control block below uses the literal times 3.05 us, 13.5 us and 33.5 us.

* supplies and bias
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* reset for 3 us through the column's reset driver, then run the frame
Vrstin rst_in_src 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
Rrstin rst_in_src rst_in 500
Xrstdrv rst_in pix_rst vdd 0 ladcol_rstdrv
Crst pix_rst 0 2p

* row clocks in slots 3 and 4
Vclk_a clks_a 0 pulse(0 {vdd} {30n-tedge/2} {tedge} {tedge} {10n-tedge} {tcycle})
Rclk_a clks_a clk_a 500
Vclk_b clks_b 0 pulse(0 {vdd} {40n-tedge/2} {tedge} {tedge} {10n-tedge} {tcycle})
Rclk_b clks_b clk_b 500

* column line, the drawn cell's 100 rows, and the receiver
Ccol col 0 4.8p
Xrx col col_out vdd 0 ladcol_colrx

* photodiodes at zero input, junction capacitance only
Ipd_a pd_a 0 0
Cpd_a pd_a 0 {cpd}
Ipd_b pd_b 0 0
Cpd_b pd_b 0 {cpd}

* pixel A drifts alone, pixel B carries a known 50 pA more
* The difference of the two slopes gives the whole capacitance on V_int.
Xa pd_a clk_a pix_rst col vref vrst vbn vbd vcas vdd 0 dgnd vdd 0 vint_a ladcol_pixel_core
Xb pd_b clk_b pix_rst col vref vrst vbn vbd vcas vdd 0 dgnd vdd 0 vint_b ladcol_pixel_core
Ical vint_b 0 pwl(0 0 {trelease} 0 {trelease+tedge} -50p)
Ileak vint_a 0 {ileak}

* start PD and the mirror stacks at VDD, where they settle with no current
* With PD alone set, the operating point of the sixteen segments left PD 0.5 V low at ff.
.ic v(pd_a)={vdd} v(pd_b)={vdd}
+ v(xa.xint.m1a)={vdd} v(xa.xint.m1b)={vdd} v(xa.xint.m1c)={vdd} v(xa.xint.m1d)={vdd}
+ v(xa.xint.m1e)={vdd} v(xa.xint.m1f)={vdd} v(xa.xint.m1g)={vdd}
+ v(xa.xint.m2a)={vdd} v(xa.xint.m2b)={vdd} v(xa.xint.m2c)={vdd} v(xa.xint.m2d)={vdd}
+ v(xa.xint.m2e)={vdd} v(xa.xint.m2f)={vdd} v(xa.xint.m2g)={vdd}
+ v(xb.xint.m1a)={vdd} v(xb.xint.m1b)={vdd} v(xb.xint.m1c)={vdd} v(xb.xint.m1d)={vdd}
+ v(xb.xint.m1e)={vdd} v(xb.xint.m1f)={vdd} v(xb.xint.m1g)={vdd}
+ v(xb.xint.m2a)={vdd} v(xb.xint.m2b)={vdd} v(xb.xint.m2c)={vdd} v(xb.xint.m2d)={vdd}
+ v(xb.xint.m2e)={vdd} v(xb.xint.m2f)={vdd} v(xb.xint.m2g)={vdd}

.control
* lower gmin tenfold, since the default puts about 3 pA of false current on V_int
option reltol=1e-5 abstol=1e-15 vntol=1e-8 gmin=1e-13
save vdd vint_a vint_b pd_a pd_b vref vrst pix_rst
echo "drift: reset, then 30 us of frame"
tran 1n 33.5u

* check PD's start and the reset release
meas tran pd_a_start find v(pd_a) at=0
meas tran pd_b_start find v(pd_b) at=0
meas tran supply find v(vdd) at=0
meas tran rst_end find v(pix_rst) at=13.5u
meas tran vref_level find v(vref) at=13.5u
meas tran vrst_level find v(vrst) at=13.5u
let pd_gap = supply - min(pd_a_start, pd_b_start)
echo "pd_start_below_vdd_v = $&pd_gap"
echo "vref_v = $&vref_level"
echo "vrst_v = $&vrst_level"

* find V_int's excursion from reset release to the end
meas tran vint_a_low min v(vint_a) from=3.05u to=33.5u
meas tran vint_a_high max v(vint_a) from=3.05u to=33.5u
meas tran vint_b_low min v(vint_b) from=3.05u to=33.5u
meas tran vint_b_high max v(vint_b) from=3.05u to=33.5u
let band_low = vrst_level - 0.02
let band_high = vref_level + 0.02
echo "vint_a_range_v = $&vint_a_low $&vint_a_high"
echo "vint_b_range_v = $&vint_b_low $&vint_b_high"
echo "band_v = $&band_low $&band_high"

* take the slopes between samples ahead of the row pulses
meas tran va_start find v(vint_a) at=13.5u
meas tran va_stop find v(vint_a) at=33.5u
meas tran vb_start find v(vint_b) at=13.5u
meas tran vb_stop find v(vint_b) at=33.5u
let slope_a = (va_stop - va_start) / 20e-6
let slope_b = (vb_stop - vb_start) / 20e-6
let cal_slope = slope_b - slope_a
echo "vint_slope_v_per_s = $&slope_a"
echo "calibration_slope_v_per_s = $&cal_slope"

* report only a drift that was measured where the circuit claims to sit
let in_band = (vint_a_low gt band_low) and (vint_a_high lt band_high) and (vint_b_low gt band_low) and (vint_b_high lt band_high)
let started = (pd_gap lt 0.05) and (rst_end lt 0.1)
let calibrated = (cal_slope gt 20) and (cal_slope lt 200)
if in_band and started and calibrated
  let c_vint = 50e-12 / cal_slope
  let c_vint_ff = c_vint * 1e15
  let drift = c_vint * slope_a * 1e9
  let leak_size = abs(drift)
  echo "c_vint_ff = $&c_vint_ff"
  echo "drift_signed_na = $&drift"
  echo "leakage_na = $&leak_size"
else
  echo "error: the pixels did not sit where the drift is measured, no drift figure"
  echo "in_band = $&in_band started = $&started calibrated = $&calibrated"
end
.endc
