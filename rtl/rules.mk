# bb_testdec netlist rules

TESTDEC_BUILD := build/testdec
TESTDEC_KIT_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# synthesise the decoder to kit cells
# Note that TMPDIR is kept short, because abc can hang on a long one when TERM is unset.
$(TESTDEC_BUILD)/bb_testdec.json: rtl/bb_testdec.sv rtl/bb_testdec.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(TESTDEC_BUILD)/yosys.log -p "tcl rtl/bb_testdec.tcl $@"

# convert the netlist to a SPICE subcircuit
build/cells/bb_testdec.spice: $(TESTDEC_BUILD)/bb_testdec.json rtl/netlist_to_spice.py
	@test -n "$(PDK_ROOT)" || { echo "ERROR: PDK_ROOT is not set" >&2; exit 1; }
	python3 rtl/netlist_to_spice.py $< --top bb_testdec --kit-spice $(TESTDEC_KIT_SPICE) -o $@
