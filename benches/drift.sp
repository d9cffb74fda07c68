LADCOL zero-input drift, two core pixels from reset release
* The drift is the slope of V_int over 20 us, scaled by the whole capacitance
* on V_int, which the second pixel's known 50 pA measures in the same run.

.param ileak=0
.include $ROOT/benches/drift_harness.sp
.end
