* $title
.include "$model_card"
.include "$netlist"
.temp $temp
.option noinit $options

* supplies ramp up from 0 V, because the operating point of a storage loop may not converge
VVDD VDD 0 pwl(0 0 $ramp $vdd)
VVSS VSS 0 0
$sources
XDUT $ports $cell
$loads

.control
set noaskquit
$body
.endc
.end
