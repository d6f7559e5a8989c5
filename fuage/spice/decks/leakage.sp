* state $state
$alters
tran $step $tstop $tstart
let last = length(time) - 1
$nodes
destroy all
