# run from the repository root, with TMPDIR=/tmp for abc
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_verilog -sv rtl/cusp_wake.sv
hierarchy -check -top cusp_wake

synth -top cusp_wake -flatten

# kit cells, leaving out the power-gating and probe cells
dfflibmap -dont_use sky130_fd_sc_hd__lpflow_* -liberty $liberty
abc -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_* -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

check -assert
stat -liberty $liberty
write_json build/rtl/cusp_wake.json
write_verilog -noattr build/rtl/cusp_wake.v
