* $label
$alters
tran $step $tstop
meas tran start_level find v($pin) at=$guard
meas tran rise_charge integ i(VVDD) from=$rise_from to=$rise_to
meas tran fall_charge integ i(VVDD) from=$fall_from to=$fall_to
meas tran rise_pin integ i(V$input) from=$rise_from to=$rise_to
meas tran fall_pin integ i(V$input) from=$fall_from to=$fall_to
meas tran output find v($pin) at=$at_end
destroy all
