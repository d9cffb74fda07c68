LADCOL row position, the same 30 nA at both ends of the column
* Rows 0 and 99 convert 30 nA and row 98 converts 4 nA. Every other line of
* the column bench is kept.

.include $ROOT/benches/column_harness.sp
.param ipd_0=30n ipd_99=30n
.end
