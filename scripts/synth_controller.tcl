# Controller synthesis onto sg13g2 standard cells
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/controller
file mkdir $out_dir

# read_slang turns the reset branch of always_latch into a plain enable and data mux, which maps
# onto latches without reset, so the frontend here is read_verilog.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/controller.sv
yosys hierarchy -check -top controller
# The state and the sequencer are mapped as modules of their own, so that no gate mixes
# logic of the two supplies, and flattened only once they are mapped.
yosys synth -top controller

# technology mapping
# dfflibmap cannot use the kit's only flip-flop with both set and reset, a scan cell, and emulates
# one with two flip-flops and a latch instead. The state flip-flops are mapped onto that cell here
# with the scan input held off.
yosys dfflegalize -cell \$_DFFSR_PNN_ 0 -cell \$_DLATCH_NN0_ 0 -cell \$_DFF_PN0_ 0 -cell \$_DFF_P_ 0
yosys techmap -map scripts/controller_dffsr_map.v
yosys dfflibmap -liberty $liberty
# Map for delay, without o21ai and nor2, so that RD_EN follows the NAND of CLK and the read latch
# one gate later, as PRE does in the state part. The default area mapping derived PRE from RD_EN
# and turned the precharge off about 80 ps after the wordline enable at typical. nor3 is left out
# as well, because abc took PD_REQ and both state bits into one nor3 ahead of the operation
# decode, and its slow rising edge cost 0.14 ns of setup at slow. nor4 and nor2b go for the same
# reason: with them the read decode took three gates instead of two, and the flow lost 0.12 ns of
# setup at slow.
yosys abc -liberty $liberty -dont_use sg13g2_o21ai_1 -dont_use sg13g2_nor2_1 -dont_use sg13g2_nor3_1 \
  -dont_use sg13g2_nor2_2 -dont_use sg13g2_nor2b_1 -dont_use sg13g2_nor4_1 \
  -script "+strash;dch,-f;map,-D,1" controller_sequencer
yosys abc -liberty $liberty -script "+strash;dch,-f;map,-D,1" controller_state
yosys opt_clean -purge

# state flip-flops by name
# The retention bench sets the deep-sleep state on these instances, so they get fixed names.
yosys rename -enumerate -pattern iso_flop% t:sg13g2_sdfbbp_1 w:iso_request %co1 %i
yosys rename -enumerate -pattern retain_flop% t:sg13g2_sdfbbp_1 w:retain_request %co1 %i

# supply domains
# Every sequencer cell gets a public name, so that it reads sequencer_cell<N> once flattened, and
# the SPICE netlist ties the cells with that prefix to VDDP. Tie cells and buffers added after
# the flattening stay on VDD.
yosys rename -enumerate -pattern cell% controller_sequencer/t:*
yosys flatten -noscopeinfo -separator _
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# checks
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-none t:controller_*
yosys select -assert-max 5 t:sg13g2_df* t:sg13g2_dl* t:sg13g2_sdf*
yosys select -assert-count 1 t:sg13g2_sdfbbp_1 c:state_iso_flop0 %i
yosys select -assert-count 1 t:sg13g2_sdfbbp_1 c:state_retain_flop0 %i
yosys tee -o $out_dir/controller_stat.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/controller.v
