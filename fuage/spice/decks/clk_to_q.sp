* $edge slew $slew load $load
$alters
tran $step $tstop
meas tran start_level find v($pin) at=$guard
meas tran delay trig v($clock) val=$half td=$start $clock_edge=1 targ v($pin) val=$half td=$start $edge=1
meas tran transition trig v($pin) val=$first td=$start $edge=1 targ v($pin) val=$second td=$start $edge=1
meas tran charge integ i(VVDD) from=$start to=$stop
meas tran end_level find v($pin) at=$stop
destroy all
