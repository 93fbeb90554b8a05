yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $lib]} { error "liberty not found: $lib" }
set out $root/build/seq
file mkdir $out

# kit cells (the ICG) as black boxes for the RTL
read_liberty -lib $lib
read_slang $root/rtl/seq_bbm.sv

# -nofsm: the state encoding is chosen for glitch-free outputs and must survive
synth -flatten -nofsm -top seq_bbm

# lpflow cells need the low-power rails; keep to plain hd cells
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge

check -assert
# nothing generic or foreign left
select -assert-none {t:$*}
select -assert-none {t:* t:sky130_fd_sc_hd__* %d}
tee -o $out/seq_bbm.stat stat -liberty $lib

write_verilog -noattr -noexpr $out/seq_bbm.v
write_json $out/seq_bbm.json
