# Controller: synthesis, SPICE netlist, reset test and testbench
# The sequencer's cells sit on VDDP behind the header, the state's on VDD.

CONTROLLER_DIR := build/controller
CONTROLLER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONTROLLER_PORTS := CLK RST_N OP1 OP0 PD_REQ PD_MODE1 PD_MODE0 A3 A2 A1 A0 B3 B2 B1 B0 \
                    PRE RD_EN WR_EN EN_B PG_EN SAME READY ISO SLEEP SHUT VDDP VDD VSS

.PHONY: controller controller-reset controller-bench

controller: $(CONTROLLER_DIR)/controller.spice

$(CONTROLLER_DIR)/controller.v: rtl/controller.sv scripts/synth_controller.tcl \
                                $(CONTROLLER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(CONTROLLER_DIR)
	TMPDIR=/tmp yosys -q -w "Latch inferred" -l $(CONTROLLER_DIR)/synth.log -c scripts/synth_controller.tcl

$(CONTROLLER_DIR)/controller.spice: $(CONTROLLER_DIR)/controller.v scripts/verilog_to_spice.py \
                                    $(CONTROLLER_CELLS)/spice/sg13g2_stdcell.spice
	python3 scripts/verilog_to_spice.py --top controller \
	  --cells $(CONTROLLER_CELLS)/spice/sg13g2_stdcell.spice \
	  --ports "$(CONTROLLER_PORTS)" --domain sequencer_=VDDP $< $@

controller-reset: $(CONTROLLER_DIR)/controller.v
	benches/controller_reset.sh

# reset test and controller testbench, with the column model fitted at typical
controller-bench: $(CONTROLLER_DIR)/controller.v
	signoff sim $(SIGNOFF_CONFIG) controller --corner typical --samples 0 --out build/controller-bench
