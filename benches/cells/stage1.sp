stage1 differential DC gain with its outputs at the level of stage2

* The bias block and the common-mode amplifier are fixtures here, taken from
* their schematics, so that this configuration judges the drawn stage1 alone.
.include cells/bias.spice
.include cells/cmfb.spice

* supply and reference
Vdd vdd 0 {vdd}
Ib vdd ibias 5u
Xbias vdd 0 ibias vbp vbnc vbpc vpr vcmi vcmo 0 vdd bias

* inputs at vcmi, half the test signal on each side
Vinp xp vcmi dc 0 ac 0.5
Vinn xn vcmi dc 0 ac -0.5

Xs1 vdd 0 xp xn o1p o1n vbp vbpc vbnc ibias vcmfb stage1

* common-mode amplifier at its balance point, for vcmfb
Xcm vdd 0 vcmo vcmo vcmo vbp vcmfb 0 cmfb

* output level: a copy of stage2's NMOS at 20 uA
XMO level level 0 0 sg13_hv_nmos w=4u l=1u
XMI level vbp vdd vdd sg13_hv_pmos w=20u l=2u

* outputs held at DC only
* At 30 Hz and above, 1 GH is over 1.9e11 ohm, far above the stage's output
* resistance, so the outputs sit at the level in the operating point and are
* free at the test frequencies.
Lop o1p level 1g
Lon o1n level 1g

.control
set num_threads=1
op
let level_v = v(level)
let o1p_v = v(o1p)
echo "level $&level_v o1p $&o1p_v"

* Two points a decade apart must agree, which shows that neither the holding
* inductors nor the output pole move the figure.
ac dec 1 30 300
let av = mag(v(o1p) - v(o1n))
let gain_low = av[0]
let gain_high = av[1]
let spread = abs(gain_high - gain_low)/gain_low
echo "gain at 30 Hz $&gain_low, at 300 Hz $&gain_high"
if spread > 2e-3
  echo "error: gain moves with frequency"
  quit 1
end
if gain_low < 1
  echo "error: no gain"
  quit 1
end
echo "gain = $&gain_low"
.endc
.end
