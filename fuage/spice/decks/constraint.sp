* $label
$alters
* the transient ends once the output has reached the captured level after the timed edge
stop when time > $start when v($pin) $settled
tran $step $tstop
let ended = time[length(time) - 1]
if ended < $at_end
let final = v($pin)[length(time) - 1]
print final
else
meas tran final find v($pin) at=$at_end
end
if final $settled
meas tran delay trig v($clock) val=$half td=$start $clock_edge=1 targ v($pin) val=$half td=$start $edge=1
end
delete all
destroy all
