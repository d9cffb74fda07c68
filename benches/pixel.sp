LADCOL pixel bench, three drawn pixels in a 100-row column
* The pixel comes from the extracted layout. Bias, receiver and reset driver
* are the schematics of the column foot.

.include $ROOT/cells/ladcol_bias.spice
.include $ROOT/cells/ladcol_colrx.spice
.include $ROOT/cells/ladcol_rstdrv.spice
.include $ROOT/benches/column_harness.sp
.end
