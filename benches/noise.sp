towchop input noise: choppers held, .noise read at 50 kHz
* supplies and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ib vdd ibias 5u
Rib vdd ibias 10meg

* clock low, chopping held, settle low
Vclk clks 0 0
Rclk clks clk 1k
Ven ens 0 0
Ren ens chop_en 1k
Vset sets 0 0
Rset sets settle 1k
Vrrl rrls 0 {vddd}
Rrrl rrls rrl_en 1k
Vpd pds 0 0
Rpd pds pd 1k

* balanced bridge with the test source in the inp arm
R1 vdd inpb 5k
R2 inpb 0 5k
Vsig inpb inp dc 0 ac 1
R3 vdd inn 5k
R4 inn 0 5k

Xdut vdd 0 vddd ibias clk chop_en settle rrl_en pd inp inn outp outn towchop
CLp outp 0 2p
CLn outn 0 2p

.control
op
let vod = v(outp) - v(outn)
print vod
ac dec 20 1k 1meg
let gain = mag(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata noise_gain.txt gain
noise v(outp,outn) Vsig dec 20 1k 1meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc
.end
