LADCOL column, three converting pixels in a 100-row column
* Rows 0, 98 and 99 convert 60, 4 and 10 nA. Row 0 sits at the column foot and
* rows 98 and 99 at the far end, so both ratios carry the row-position error.
* The other 97 rows are lumped loads of kit devices (m=97) at row 49.

.include $ROOT/benches/column_harness.sp
.end
