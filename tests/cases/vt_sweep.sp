Plain gate sweep of one device for a second Vt reading
.include "$model_card"
.temp 25

VD drain 0 $vds
VG gate 0 0
VS source 0 0
VB bulk 0 0
NM0 drain gate source bulk $model L=2e-08 nfin=$nfin DELVTRAND=0

.control
set noaskquit
dc VG $start $end $step
let drain_current = abs(i(VD))
wrdata sweep.txt drain_current
.endc
.end
