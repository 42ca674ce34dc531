capnet ratio of input to feedback capacitance from the extracted array

* Each bottom-plate group is driven alone with the summing nodes held, and the
* charge it moves onto its summing node is read as the holding source's current.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vst st 0 0
Vstb stb 0 {vdd}
Vpr vpr 0 {vdd}
Vcmi vcmi 0 {vdd/2}
Vcmo vcmo 0 {vdd/2}
Vxp xp 0 {vdd/2}
Vxn xn 0 {vdd/2}
Vcinp cinp 0 dc {vdd/2} ac 0
Vcinn cinn 0 dc {vdd/2} ac 0
Vfbp fbp 0 dc {vdd/2} ac 0
Vfbn fbn 0 dc {vdd/2} ac 0
Vpfp pfp 0 {vdd/2}
Vpfn pfn 0 {vdd/2}

Xdut cinp cinn fbp fbn pfp pfn xp xn vcmi vpr vcmo st stb vdd vss capnet

.control
set num_threads=1
alter vcinp acmag = 1
ac lin 1 10k 10k
let q = imag(vxp#branch)
alter vcinp acmag = 0
alter vfbp acmag = 1
ac lin 1 10k 10k
let q = imag(vxp#branch)
alter vfbp acmag = 0
alter vcinn acmag = 1
ac lin 1 10k 10k
let q = imag(vxn#branch)
alter vcinn acmag = 0
alter vfbn acmag = 1
ac lin 1 10k 10k
let q = imag(vxn#branch)

let ratio_p = ac1.q / ac2.q
let ratio_n = ac3.q / ac4.q
echo "ratio_p_side = $&ratio_p"
echo "ratio_n_side = $&ratio_n"
let worse = ratio_p
if abs(ratio_n - 32) > abs(ratio_p - 32)
  let worse = ratio_n
end
* a lost run gives zero or nan, which must not print a figure
if worse > 1 & worse < 1000
  echo "ratio = $&worse"
else
  echo "error: no ratio measured"
end
.endc
.end
