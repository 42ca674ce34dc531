towchop model: chop_in on-resistance at the bridge's level
*cells: chop_in

Vdd vdd 0 {vdd}
Von on 0 {vdd}

* terminals at vdd/2, capacitor sides 1 mV above through ammeters
Vlevel level 0 {vdd/2}
Vstep step level 1m

* phase 1 closes a-c and b-d, phase 2 a-d and b-c
X1 level level c1 d1 on 0 0 on vdd 0 chop_in
Vc1 step c1 0
Vd1 step d1 0
X2 level level c2 d2 0 on on 0 vdd 0 chop_in
Vc2 step c2 0
Vd2 step d2 0

* every switch open, capacitor side driven: the plate's share of chop_in
X3 level level c3 d3 0 on 0 on vdd 0 chop_in
Vc3 c3 0 dc {vdd/2} ac 1
Vd3 d3 0 {vdd/2}

.control
set num_threads=1
op
let r_mean = (1m/abs(i(vc1)) + 1m/abs(i(vd1)) + 1m/abs(i(vc2)) + 1m/abs(i(vd2)))/4
echo "r_on = $&r_mean"
ac lin 1 10k 10k
let c = abs(imag(i(vc3))/(2*pi*10k))*1e15
echo "cplate_ff = $&c"
.endc
.end
