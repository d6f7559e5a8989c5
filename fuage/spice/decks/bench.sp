* $title
.include "$model_card"
.include "$netlist"
.temp $temp
.option noinit $options

* the supply ramps up from 0 V unless every node has a starting value, because the operating
* point of a storage loop may not converge
VVDD VDD 0 $supply
VVSS VSS 0 0
$sources
XDUT $ports $cell
$loads
$initial

.control
set noaskquit
$body
.endc
.end
