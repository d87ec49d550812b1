# bb_testdec synthesis

yosys -import

if {$argc != 1} {
    puts stderr "usage: yosys -p \"tcl rtl/bb_testdec.tcl OUTPUT.json\""
    exit 1
}
set json_out [lindex $argv 0]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "ERROR: PDK_ROOT is not set"
    exit 1
}
# The typical 1.20 V Liberty is used for mapping only, because the cells run at 0.72 to 0.88 V in the channel.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {![file readable $liberty]} {
    puts stderr "ERROR: Liberty not found: $liberty"
    exit 1
}

# read the kit cells as black boxes and the RTL
read_liberty -lib $liberty
read_slang rtl/bb_testdec.sv --top bb_testdec
hierarchy -check -top bb_testdec

# map to kit cells
synth -flatten -top bb_testdec
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# reject latches, flops and leftover generic cells
select -assert-none t:\$* t:*df* t:*dl*
check -assert

# write netlist
stat -liberty $liberty
write_json $json_out
