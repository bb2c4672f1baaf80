noise input-referred noise of the first integrator
.include $ROOT/benches/noise_body.inc
