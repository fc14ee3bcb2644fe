Switching threshold of HVINV_X1
* Runs in build/studies/CORNER/ beside corner.inc and the kit's .spiceinit.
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
