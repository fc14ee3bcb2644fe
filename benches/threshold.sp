Switching threshold of the skewed pre-drive inverters
* A DC sweep of A on both extracted cells. Each threshold is the input voltage where
* Y = A, printed over VDD: ht_ratio must lie above 0.5 and lt_ratio below it.
vdd VDD 0 {vdd}
vss VSS 0 0
va a 0 0
xht a yht VDD VSS HVINVHT_X1
xlt a ylt VDD VSS HVINVLT_X1
.dc va 0 {vdd} 1m
.control
set num_threads=1
run
meas dc ht_v find v(a) when v(yht)=v(a)
meas dc lt_v find v(a) when v(ylt)=v(a)
let ht = ht_v/v(VDD)[0]
let lt = lt_v/v(VDD)[0]
echo "ht_ratio = $&ht"
echo "lt_ratio = $&lt"
.endc
.end
