# tune_reg on the kit's cells for the top cell

yosys -import

set out build/top/tune_reg.json
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Find the tie cells' outputs in the kit's netlist
set handle [open $cells/spice/sg13g2_stdcell.spice]
set kit [read $handle]
close $handle
foreach tie {tiehi tielo} {
    if {![regexp -line "^\\.subckt sg13g2_$tie (\\S+)" $kit -> pin]} {
        error "no sg13g2_$tie in the kit's netlist"
    }
    set output($tie) $pin
}

# Read
read_liberty -lib $liberty
read_slang rtl/tune_reg.sv
hierarchy -check -top tune_reg

# Map
synth -top tune_reg -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants on tie cells
hilomap -singleton -hicell sg13g2_tiehi $output(tiehi) -locell sg13g2_tielo $output(tielo)
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_json $out
