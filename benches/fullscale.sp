towchop full scale: +10 mV and -10 mV bridge inputs, chopping
.param vin=10m
.param dlt={2*vin/vdd}

.include cells/towchop.spice
* rrl_en high, the product's default mode
.param rrl=1
* supplies ramp from zero, so the run starts from a trivial operating point
Vdd vdd 0 pwl(0 0 5u {vdd})
Vddd vddd 0 pwl(0 0 5u {vddd})
Ib vdd ibias 5u
Rib vdd ibias 10meg

* clock, enable and settle through 1 kohm
Vclk clks 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 5u {vddd})
Ren ens chop_en 1k
Vset sets 0 pwl(0 0 5u {vddd} 41u {vddd} 41.01u 0)
Rset sets settle 1k
Vrrl rrls 0 pwl(0 0 5u {rrl*vddd})
Rrrl rrls rrl_en 1k
Vpd pds 0 0
Rpd pds pd 1k

* bridge, four 5 kohm arms from vdd
R1 vdd inp {5k*(1-dlt/2)}
R2 inp 0 {5k*(1+dlt/2)}
R3 vdd inn {5k*(1+dlt/2)}
R4 inn 0 {5k*(1-dlt/2)}

Xdut vdd 0 vddd ibias clk chop_en settle rrl_en pd inp inn outp outn towchop
CLp outp 0 2p
CLn outn 0 2p

.options method=gear reltol=1e-4 trtol=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(settle) v(inp) v(inn) v(outp) v(outn)
tran 100n 445u
wrdata full_pos.txt v(clk) v(settle) v(inp) v(inn) v(outp) v(outn)
alterparam vin=-10m
reset
tran 100n 445u
wrdata full_neg.txt v(clk) v(settle) v(inp) v(inn) v(outp) v(outn)
.endc
.end
