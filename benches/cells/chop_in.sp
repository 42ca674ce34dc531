chop_in testbench: on-resistance of the four paths at 1.5 V
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Von on 0 {vdd}

* terminals at the level, capacitor sides 1 mV above through ammeters
Vlevel level 0 1.5
Vstep step level 1m

* phase 1 closes a-c and b-d, phase 2 a-d and b-c
X1 level level c1 d1 on 0 0 on vdd 0 chop_in
Vc1 step c1 0
Vd1 step d1 0
X2 level level c2 d2 0 on on 0 vdd 0 chop_in
Vc2 step c2 0
Vd2 step d2 0

.control
set num_threads=1
save i(vc1) i(vd1) i(vc2) i(vd2)
op
let r_on = 0
let failed = 0
foreach path vc1 vd1 vc2 vd2
  let current = abs(i($path))
  if current < 1e-9
    let failed = failed + 1
  else
    let r_on = max(r_on, 1m/current)
  end
end
if failed > 0
  echo "error: $&failed path(s) with no current"
  quit 1
end
echo "r_on = $&r_on"
.endc
.end
