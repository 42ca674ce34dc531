towchop start-up: supply ramp in power-down with +5 mV applied, then a wake on en; chop_ctrl's gate-level netlist in Icarus drives pd, chop_en and settle
.param dlt={0.01/vdd}

.include cells/towchop.spice
* supplies ramp from zero with en low, so the ramp runs in power-down
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})

* bias source, 5 uA and 10 Mohm, off with pd as the chip's bias generator is
Bib vdd ibias i = (1 - min(max(v(pd)/{vddd}, 0), 1)) * (5u + v(vdd, ibias)/10meg)

* clock, reset, enable and hold through 1 kohm
Vclk clks 0 pulse(0 {vddd} 10u 10n 10n 9.99u 20u)
Rclk clks clk 1k
Vrst rsts 0 pwl(0 0 12u 0 12.01u {vddd})
Rrst rsts rst_n 1k
Ven ens 0 pwl(0 0 15u 0 15.01u {vddd})
Ren ens en 1k
Vhold holds 0 0
Rhold holds hold 1k
Vrrl rrls 0 pwl(0 0 10u {vddd})
Rrrl rrls rrl_en 1k

* sequencer on vddd: pd falls about 3 periods after en rises, settle is released 9 periods later
* The synthesised netlist runs in Icarus with zero-delay gates. Its outputs
* leave through 1 kohm with 1 ns edges, as the other benches drive the ports.
* The bridges switch at half the corner's vddd and drive its full level from
* time zero, while the supply itself ramps over the first 10 us.
.model ctrl_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/chop_ctrl_cosim.vvp"]
.model ctrl_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
Actrl_in [clk rst_n en hold] [clk_d rst_n_d en_d hold_d] ctrl_in
Actrl [clk_d rst_n_d en_d hold_d] [pd_d chop_en_d settle_d ready_d] ctrl_logic
Actrl_out [pd_d chop_en_d settle_d ready_d] [pd_s chop_en_s settle_s ready] ctrl_out
Rpd pd_s pd 1k
Rchop chop_en_s chop_en 1k
Rsettle settle_s settle 1k

* bridge at +5 mV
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
save v(vdd) v(clk) v(pd) v(settle) v(ready) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.vcmi)
tran 100n 520u
wrdata startup.txt v(vdd) v(clk) v(pd) v(settle) v(ready) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.vcmi)
.endc
.end
