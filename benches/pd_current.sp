pd_current: power-down current with the logic on the analog supply

.param logic_drop=0
.include $ROOT/spice/snipe_tally_analog.spice
.include $ROOT/benches/pd_current_body.inc
.end
