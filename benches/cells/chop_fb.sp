chop_fb testbench: on-resistance of the four paths over the output range
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Von on 0 {vdd}

* terminals at the level, capacitor sides 1 mV above through ammeters
Vlevel level 0 {vdd/2}
Vstep step level 1m

* phase 1 closes a-c and b-d, phase 2 a-d and b-c
X1 level level c1 d1 on 0 0 on vdd 0 chop_fb
Vc1 step c1 0
Vd1 step d1 0
X2 level level c2 d2 0 on on 0 vdd 0 chop_fb
Vc2 step c2 0
Vd2 step d2 0

.control
set num_threads=1
save i(vc1) i(vd1) i(vc2) i(vd2)
let r_on = 0
let failed = 0

* each operating point is dropped after use, so a failed one leaves no old values to read
foreach offset -0.25 0 0.25
  let level = vdd/2 + $offset
  alter vlevel dc = $&level
  op
  foreach path vc1 vd1 vc2 vd2
    let current = abs(i($path))
    if current < 1e-9
      let failed = failed + 1
    else
      let r_on = max(r_on, 1m/current)
    end
  end
  destroy
end
if failed > 0
  echo "error: $&failed path(s) with no current"
  quit 1
end
echo "r_on = $&r_on"
.endc
.end
