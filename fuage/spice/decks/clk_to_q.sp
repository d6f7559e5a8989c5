* slew $slew load $load
$alters
tran $step $tstop
meas tran cell_fall trig v($clock) val=$half td=$fall_start $clock_edge=1 targ v($pin) val=$half td=$fall_start fall=1
meas tran fall_transition trig v($pin) val=$upper td=$fall_start fall=1 targ v($pin) val=$lower td=$fall_start fall=1
meas tran fall_charge integ i(VVDD) from=$fall_start to=$fall_stop
meas tran cell_rise trig v($clock) val=$half td=$rise_start $clock_edge=1 targ v($pin) val=$half td=$rise_start rise=1
meas tran rise_transition trig v($pin) val=$lower td=$rise_start rise=1 targ v($pin) val=$upper td=$rise_start rise=1
meas tran rise_charge integ i(VVDD) from=$rise_start to=$rise_stop
meas tran rise_begin find v($pin) at=$rise_start
meas tran rise_end find v($pin) at=$rise_stop
destroy all
