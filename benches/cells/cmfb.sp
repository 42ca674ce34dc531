cmfb common-mode transconductance into a copy of one steered load

* The bias block is a fixture here, taken from its schematic, so that this
* configuration judges the drawn cmfb alone.
.include cells/bias.spice

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* outputs at vcmo plus a common offset and half the differential swing
Vcm cm vcmo dc 0
Vp outp cm dc 0
Vn outn cm dc 0

Xcm vdd 0 outp outn vcmo vbp vcmfb 0 cmfb

* copy of one of stage1's steered loads, drain held at the load level
XMS load vcmfb 0 0 sg13_hv_nmos w=10u l=8u
Vload load 0 0.45

.control
set num_threads=1
save i(vload) v(vcmfb)

* +-5 mV of common mode, first balanced, then at full swing
dc vcm -5m 5m 10m
let gm = abs(i(vload)[1] - i(vload)[0])/10m*1e6
let load_ua = -mean(i(vload))*1e6
let level = mean(v(vcmfb))
echo "balanced: load $&load_ua uA, vcmfb $&level V, gm $&gm uS"
set gm_balanced = "$&gm"
set load_balanced = "$&load_ua"

alter vp dc = 0.16
alter vn dc = -0.16
dc vcm -5m 5m 10m
let gm = abs(i(vload)[1] - i(vload)[0])/10m*1e6
let load_ua = -mean(i(vload))*1e6
let level = mean(v(vcmfb))
echo "swing 160 mV: load $&load_ua uA, vcmfb $&level V, gm $&gm uS"

if $load_balanced < 0.1 | load_ua < 0.1
  echo "error: no load current"
  quit 1
end
if $gm_balanced < 0.01 | gm < 0.01
  echo "error: no common-mode gain"
  quit 1
end
let figure = min(gm, $gm_balanced)
echo "cm_gm_us = $&figure"
.endc
.end
