# chop_ctrl onto sg13g2_stdcell at 1.2 V and 25 C, for the transistor-level benches
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/chop_ctrl.sv
yosys hierarchy -check -top chop_ctrl
yosys synth -flatten -top chop_ctrl

# The kit's only flop has a reset and no set, so the falling-edge outputs and
# settle's set become that flop with inverters around it.
yosys dfflegalize -cell {$_DFF_PN0_} 01
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# constants from tie cells, no assign left
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys check -assert
yosys stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec build/logic/chop_ctrl.v
