LADCOL column overrange, 100 nA in row 0 for one frame, then 60 nA
* Rows 98 and 99 convert 4 and 10 nA through both frames.

.include $ROOT/benches/column_harness.sp

* record two frames
* ngspice takes the last definition of a parameter, so this one overrides the
* harness's and also sets the run's length.
.param frames=2

* add 40 nA to row 0 through the first frame
* The light drops back to 60 nA while PIX_RST is high after the first frame.
Iover_0 pd_0 vss_0 pwl(0 40n 133.2u 40n 134.2u 0)

* record the photodiode nodes beside the harness's waveforms
* This block runs after the harness's, which sets the format of wrdata.
.save v(pd_0) v(pd_98) v(pd_99)
.control
wrdata pd.dat v(pd_0) v(pd_98) v(pd_99)
.endc
.end
