* LADCOL model parameters, comparator offset

* supplies and the column's bias block
Vsupply vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd_col vcas_col vref vrst vdd 0 dgnd ladcol_bias

* keep the sink off, so the latch decides on the ramp alone
Vbd vbd 0 0
Vcas vcas 0 0
Vrst rst 0 0

* row clock, 10 ns once a microsecond from 0.1 us, behind 500 Ohm
Vclk clk_src 0 pulse(0 {vdd} 0.1u 200p 200p 9.8n 1u)
Rclk clk_src clk 500

* start V_int 10 mV below VREF on C_int, then charge it at 0.4 mV a cycle
* The 1 GOhm start path leaves the comparator's kickback on C_int, as in the pixel.
Blevel level 0 v = v(vref) - 10m
Rlevel level vint 1g
Cint vint 0 530f
Iramp 0 vint pwl(0 0 50n 0 51n 212p)

xclk clk en stb vdd 0 0 ladcol_clkbuf
xcmp vint vref stb vbn outp outn vdd 0 vdd 0 ladcol_comparator
xdac outp outn en rst vint vbd vcas bit vdd 0 0 dgnd ladcol_dac
xdrv bit en stb col vdd 0 0 ladcol_coldrv
Ccol col 0 100f

.control
option reltol=1e-5
save vint vref bit stb
tran 1n 71.6u
echo "running offset transient done"

* BIT 0.5 us after each pulse, and V_int just before that pulse
* The first latch is skipped, because it starts from the balanced outputs of the operating point.
let cycle = 1
while cycle < 71
  let tlatch = 0.099u + cycle * 1u
  let tbit = 0.6u + cycle * 1u
  meas tran vin find v(vint) at=$&tlatch
  meas tran vr find v(vref) at=$&tlatch
  meas tran vbit find v(bit) at=$&tbit
  let diff = vin - vr
  echo "decision $&cycle $&diff $&vbit"
  let cycle = cycle + 1
end
echo "offset_done = 1"
.endc
.end
