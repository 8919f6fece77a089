yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_verilog -sv $root/rtl/gs_sequencer.sv
synth -top gs_sequencer -flatten

# lpflow cells are isolation and retention cells for power domains, not general logic
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}

# cell mapping
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean

file mkdir $root/build/rtl
tee -q -o $root/build/rtl/gs_sequencer.stat stat -liberty $liberty
write_verilog -noattr $root/build/rtl/gs_sequencer.v
