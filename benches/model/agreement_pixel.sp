LADCOL agreement pixel, one drawn pixel converting 30 nA in row 0
* The pixel is ladcol_pixel from $SIGNOFF_NETLIST, which signoff extracts with
* Magic from build/gds/ladcol_pixel.gds. Bias, reset driver and receiver are
* the schematics of the column foot. python3 -m ladcol.agreement fills in the
* two netlist paths and runs this deck.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param cpd=10.7p ipd=30n
.param tcycle=1u tslot=10n tedge=200p
* The reset logic switches at the slot-99 clock edge, 2.5 ns before the cycle
* boundary, as the decimator does. It falls before the guard cycle at 3 us and
* rises at the end of the spare cycle after 128 counted cycles.
.param trelease={3u-2.5n} trerise={133u-2.5n}

* supplies at the foot
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u

* row-0 rail segments
Rvdd vdd vdd_0 0.3
Rvss 0 vss_0 0.3
Rvdds vdd vdds_0 0.1
Rvsss 0 vsss_0 0.16
Rdgnd dgnd dgnd_0 0.5

* bias at the foot
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* bias line wire loads
Rvbn vbn vbn_far 1.2k
Rvbd vbd vbd_far 1.2k
Rvcas vcas vcas_far 1.2k
Rvref vref vref_far 1.2k
Rvrst vrst vrst_far 300
Cvbn vbn_far 0 0.5p
Cvbd vbd_far 0 0.5p
Cvcas vcas_far 0 0.5p
Cvref vref_far 0 0.5p
Cvrst vrst_far 0 1p

* column line with the other rows' off drivers lumped at its middle
* 2.5 um of metal 3, with the drawn cell's 33 fF of COL wiring for each of the 99 rows.
Rcol_a col col_mid sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Rcol_b col_mid col_far sky130_fd_pr__res_generic_m3 w=2.5 l=5000
Ccol_foot col 0 1.09p
Ccol_mid col_mid 0 1.09p
Ccol_far col_far 0 1.09p
XLcolp col_mid vdds_0 vdds_0 vdds_0 sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=3 as=3 pd=20.6 ps=20.6 m=198
XLcoln col_mid vsss_0 vss_0 vss_0 sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15 ad=1.05 as=1.05 pd=7.6 ps=7.6 m=198
Xrx col col_out vdd 0 ladcol_colrx

* reset from the logic through its output resistance and the reset driver
Vrst_logic rst_logic 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0 {trerise} 0 {trerise+tedge} {vdd})
Rrst_logic rst_logic rst_in 500
Xrstdrv rst_in pix_rst vdd 0 ladcol_rstdrv
Rrst_a pix_rst pix_rst_mid 600
Rrst_b pix_rst_mid pix_rst_far 600
Crst_mid pix_rst_mid 0 0.5p
Crst_far pix_rst_far 0 0.5p

* dark-row reset line, settled low, through its own driver
Vrst_dark_logic rst_dark_in 0 0
Xrstdrv_dark rst_dark_in pix_rst_dark vdd 0 ladcol_rstdrv

* row-0 clock, 200 ps edges through 500 Ohm
Vclk clks 0 pulse(0 {vdd} {-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Rclk clks clk_0 500

* photodiode with no dark current
Ipd pd vss_0 {ipd}
Cpd pd vss_0 {cpd}

* converting pixel with its packet ammeter
Vipkt dgndp dgnd_0 0
X0 pd clk_0 pix_rst pix_rst_dark col vref vrst vbn vbd vcas vdd_0 vss_0 dgndp vdds_0 vsss_0 ladcol_pixel

* start the integrator in the band, as the column bench does
.ic v(x0.vint)=0.675

.tran 0.2n 133.2u 0 5n
.control
save vdd clk_0 pix_rst x0.vint vipkt#branch
run

* write the waveforms for the measurement
let vint_0 = v(x0.vint)
let ipkt_0 = i(vipkt)
set wr_singlescale
set wr_vecnames
wrdata agreement.dat vdd clk_0 pix_rst vint_0 ipkt_0
.endc
.end
