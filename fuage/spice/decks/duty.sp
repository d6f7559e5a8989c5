* state $state
$alters
* the largest step is given, because with a start time ngspice takes (tstop - tstart)/50
tran $step $tstop $tstart $step
let last = length(time) - 1
$nodes
destroy all
