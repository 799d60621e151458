pd_current_split: power-down current with the logic supply 50 mV below the analog supply

.param logic_drop=0.05
.include $ROOT/spice/snipe_tally_analog.spice
.include $ROOT/benches/pd_current_body.inc
.end
