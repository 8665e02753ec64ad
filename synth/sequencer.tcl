# Sequencer onto sg13g2_stdcell at the typical corner, run from the project root by yosys -c
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/sequencer/sequencer_gates.v
if {[info exists ::env(SEQUENCER_GATES)]} {
    set output $::env(SEQUENCER_GATES)
}

# Cells that the kit's OpenROAD platform keeps out of synthesis
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}

read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer
synth -top sequencer -flatten

dfflibmap -liberty $liberty {*}$dont_use_args
opt -purge
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Constants through tie cells, and a buffer wherever one net would drive two ports
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert -mapped
stat -liberty $liberty
file mkdir [file dirname $output]
write_verilog -noattr -noexpr -nohex -nodec $output

# d_cosim's Icarus needs a time unit on the module, the same as the kit's cell models
set channel [open $output]
set netlist [read $channel]
close $channel
set channel [open $output w]
puts $channel "`timescale 1ns / 10ps"
puts -nonewline $channel $netlist
close $channel
