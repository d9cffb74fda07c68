LADCOL pixel bench, two drawn pixels on the column foot's bias
* Rows 0 and 98 convert 60 and 4 nA. The pixel comes from the extracted layout,
* and the bias block and the reset driver are the schematics of the column
* foot, which both pixels share without line wiring. There is no column line,
* no other row and no decimator: the logic's reset sequence comes from a source
* with a real edge and output resistance.

.include $ROOT/cells/ladcol_bias.spice
.include $ROOT/cells/ladcol_rstdrv.spice

.param rail_vdd=0.3 rail_vss=0.3 rail_vdds=0.1 rail_vsss=0.16 rail_dgnd=0.5
.param cpd=10.5p ipd_0=60n ipd_98=4n
.param tcycle=1u tslot=10n tedge=200p
* The reset switches where the decimator switches it, at the slot-99 clock
* edge 2.5 ns before a cycle boundary. It falls before the guard cycle at 3 us
* and rises after the spare cycle that follows 128 counted cycles.
.param trelease={3u-2.5n} trerise={133u-2.5n}

* supplies at the foot
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u

* one rail segment a row
Rvdd_0 vdd vdd_0 {rail_vdd}
Rvss_0 0 vss_0 {rail_vss}
Rvdds_0 vdd vdds_0 {rail_vdds}
Rvsss_0 0 vsss_0 {rail_vsss}
Rdgnd_0 dgnd dgnd_0 {rail_dgnd}
Rvdd_98 vdd vdd_98 {rail_vdd}
Rvss_98 0 vss_98 {rail_vss}
Rvdds_98 vdd vdds_98 {rail_vdds}
Rvsss_98 0 vsss_98 {rail_vsss}
Rdgnd_98 dgnd dgnd_98 {rail_dgnd}

* bias at the foot
Vibias vdd vdd_bias 0
Xbias iref vbn vbd vcas vref vrst vdd_bias 0 dgnd ladcol_bias

* reset from the logic through its output resistance and the reset driver
Vrst_logic rst_logic 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0 {trerise} 0 {trerise+tedge} {vdd})
Rrst_logic rst_logic rst_in 500
Xrstdrv rst_in pix_rst vdd 0 ladcol_rstdrv

* dark-row reset line, settled low, through its own driver
Vrst_dark_logic rst_dark_in 0 0
Xrstdrv_dark rst_dark_in pix_rst_dark vdd 0 ladcol_rstdrv

* row clocks, 200 ps edges through 500 Ohm
Vclk_0 clks_0 0 pulse(0 {vdd} {0*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Vclk_98 clks_98 0 pulse(0 {vdd} {98*tslot-tedge/2} {tedge} {tedge} {tslot-tedge} {tcycle})
Rclk_0 clks_0 clk_0 500
Rclk_98 clks_98 clk_98 500

* photodiodes with no dark current
Ipd_0 pd_0 vss_0 {ipd_0}
Ipd_98 pd_98 vss_98 {ipd_98}
Cpd_0 pd_0 vss_0 {cpd}
Cpd_98 pd_98 vss_98 {cpd}

* column driver loads
* Each pixel drives its own node with the 4.8 pF that the drawn column presents, so
* that its driver draws its usual current from VDDS and VSSS.
Ccol_0 col_0 vss_0 4.8p
Ccol_98 col_98 vss_98 4.8p
Rcol_0 col_0 vss_0 1g
Rcol_98 col_98 vss_98 1g

* converting pixels with their own supply and packet ammeters
Vivdd_0 vdd_0 vddp_0 0
Vipkt_0 dgndp_0 dgnd_0 0
Vivdds_0 vdds_0 vddsp_0 0
X0 pd_0 clk_0 pix_rst pix_rst_dark col_0 vref vrst vbn vbd vcas vddp_0 vss_0 dgndp_0 vddsp_0 vsss_0 ladcol_pixel
Vivdd_98 vdd_98 vddp_98 0
Vipkt_98 dgndp_98 dgnd_98 0
Vivdds_98 vdds_98 vddsp_98 0
X98 pd_98 clk_98 pix_rst pix_rst_dark col_98 vref vrst vbn vbd vcas vddp_98 vss_98 dgndp_98 vddsp_98 vsss_98 ladcol_pixel

* start the integrators in the band, as the column bench does
.ic v(x0.vint)=0.675 v(x98.vint)=0.675

.tran 0.2n 133.2u 0 5n
.control
save vdd pix_rst clk_0 clk_98 x0.vint x98.vint
+ vivdd_0#branch vivdd_98#branch vivdds_0#branch vivdds_98#branch vipkt_0#branch vipkt_98#branch
+ vibias#branch vbd vcas vrst vref
run

* write the waveforms for the measurement
let vint_0 = v(x0.vint)
let vint_98 = v(x98.vint)
let ipkt_0 = i(vipkt_0)
let ipkt_98 = i(vipkt_98)
let ivdd_0 = i(vivdd_0) + i(vivdds_0)
let ivdd_98 = i(vivdd_98) + i(vivdds_98)
let i_foot = i(vibias)
set wr_singlescale
set wr_vecnames
wrdata pixel.dat vdd pix_rst clk_0 clk_98 vint_0 vint_98 ipkt_0 ipkt_98 ivdd_0 ivdd_98 i_foot vbd vcas vrst vref
.endc
.end
