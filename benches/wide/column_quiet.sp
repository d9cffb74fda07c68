LADCOL two columns, column B held low
* The column bench with B's bits low in every cycle, so its line stays at VSS.

.include $ROOT/benches/column_harness.sp
.param b_high=0
.end
