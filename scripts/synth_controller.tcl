# Controller synthesis onto sg13g2 standard cells
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out_dir build/controller
file mkdir $out_dir

# read_slang turns the reset branch of always_latch into a plain enable and data mux, which maps
# onto latches without reset, so the frontend here is read_verilog.
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/controller.sv
yosys hierarchy -check -top controller
yosys synth -top controller -flatten

# technology mapping
yosys dfflibmap -liberty $liberty
# Map for delay, without o21ai and nor2, so that PRE and RD_EN both come from one NAND of CLK and
# the read latch, one gate apart. The default area mapping derived PRE from RD_EN and turned the
# precharge off about 80 ps after the wordline enable at typical.
yosys abc -liberty $liberty -dont_use sg13g2_o21ai_1 -dont_use sg13g2_nor2_1 -script "+strash;dch,-f;map,-D,1"
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

# checks
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-max 5 t:sg13g2_df* t:sg13g2_dl* t:sg13g2_sdf*
yosys tee -o $out_dir/controller_stat.txt stat -liberty $liberty

yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/controller.v
