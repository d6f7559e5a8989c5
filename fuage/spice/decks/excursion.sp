* $label
$alters
tran $step $tstop
meas tran start_level find v($pin) at=$guard
meas tran final find v($pin) at=$at_end
meas tran peak $extreme v($pin) from=$start to=$at_end
destroy all
