case 2 of the second plan review: switching threshold of HVINV_X1 by a DC sweep of A
* Runs in build/studies/CORNER/ (make study-cases).  Threshold: the A at which Y = A.
.include corner.inc
.include ../../extracted/HVINV_X1.spice
vdd vdd 0 {vdd}
vgnd vss 0 0
va a 0 0
x1 a y vdd vss HVINV_X1
.dc va 0 {vdd} 1m
.control
set num_threads=1
run
meas dc vm find v(a) when v(y)=v(a)
let vm_over_vdd = vm/v(vdd)[0]
echo "vm_V = $&vm"
echo "vm_over_vdd = $&vm_over_vdd"
.endc
.end
