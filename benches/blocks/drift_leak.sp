LADCOL drift bench with a 2 uA leak from V_int
* The drift bench as it runs in the sign-off, with a bench current source
* drawing 2 uA from pixel A's V_int, as one sink's drain on V_int would. The
* bench must print no drift figure.

.param ileak=2u
.include $ROOT/benches/drift_harness.sp
.end
