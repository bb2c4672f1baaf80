Yards model block: input-referred noise of the first integrator, as the noise bench finds it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/noise_body.inc
