# Controller RTL: the co-simulation image for ngspice and the Icarus testbench

RTL_CTRL_SOURCES := rtl/pintherm_ctrl.sv rtl/pintherm_ctrl_cosim.sv
IVERILOG ?= iverilog
VVP ?= vvp

# The controller instantiates the kit's clock gate, so Icarus reads the kit's functional cell models too.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELL_MODELS := $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
KIT_CELL_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

build/rtl/pintherm_ctrl.vvp: $(RTL_CTRL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_DEFINES) -s pintherm_ctrl_cosim -o $@ $(RTL_CTRL_SOURCES) $(KIT_CELL_MODELS)

# d_cosim model line for analog/pintherm_ctrl_if.spice
# The path is absolute because ngspice opens it from the run folder. ngspice lowers its case, so a project path
# with capitals works only under signoff, which links the image into the run folder.
# delay is the controller's clock-to-output time: 300 ps is the kit's dfrtp_1 clock to Q at tt with a light load.
# It also keeps d_cosim from cutting back a time step that Icarus has already run past, which ngspice cannot
# undo once that step is rejected ("time reversal in Icarus Shim VPI"); at 50 ps that happened at ss_cold.
build/rtl/pintherm_ctrl_model.spice: build/rtl/pintherm_ctrl.vvp mk/rtl.mk
	printf '%s\n' '* d_cosim model of the pintherm controller, written by mk/rtl.mk' \
	  '.model pintherm_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$(CURDIR)/$<"] delay=300p' > $@

build/rtl/tb_pintherm_ctrl.vvp: rtl/pintherm_ctrl.sv tests/rtl/tb_pintherm_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 $(KIT_CELL_DEFINES) -s tb_pintherm_ctrl -o $@ $^ $(KIT_CELL_MODELS)

.PHONY: rtl rtl-test
rtl: build/rtl/pintherm_ctrl.vvp build/rtl/pintherm_ctrl_model.spice

rtl-test: build/rtl/tb_pintherm_ctrl.vvp
	$(VVP) -n $<

# The controller's cocotb bench, run through signoff because its front end is simulated from the run's netlists
.PHONY: controller
controller: layout
	signoff sim $(CONFIG) controller --corner tt
