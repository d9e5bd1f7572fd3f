# The stock metrics give only the worst slack over all corners, so each corner's own
# worst setup and hold slack go into the final stage's metrics as well.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}
