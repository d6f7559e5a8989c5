* $label
$alters
tran $step $tstop
meas tran start_level find v($pin) at=$guard
meas tran final find v($pin) at=$at_end
meas tran swing trig v($clock) val=$half td=$start $clock_edge=1 targ v($pin) val=$level td=$start $edge=1
destroy all
