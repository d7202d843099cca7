# yosys -c scripts/synth_logic.tcl, from the project root, with LOGIC_OUT set to the output folder
yosys -import

set out $::env(LOGIC_OUT)
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# lpflow cells belong to power domains and probe cells to test points, so neither is mapped
set avoid {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $liberty
read_verilog -sv rtl/waitune_logic.sv
hierarchy -check -top waitune_logic
synth -top waitune_logic
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/waitune_logic.v
