ASAP7 rvt inverter driving a lumped load
.include $models
.temp 25

VDD VDD 0 0.7
VSS VSS 0 0
VIN in 0 PWL(0 0 100p 0 120p 0.7 300p 0.7 320p 0)

NM0 out in VSS VSS $nmodel L=2e-08 nfin=2
NM1 out in VDD VDD pmos_rvt L=2e-08 nfin=2
CL out 0 $load

.tran 1p 500p

.control
run
meas tran d_fall trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=$edge
meas tran d_rise trig v(in) val=0.35 fall=1 targ v(out) val=0.35 rise=1
let load = $load
print load
.endc

.end
