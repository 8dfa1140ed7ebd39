set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
yosys read_slang rtl/sequencer.sv
yosys read_liberty -lib $liberty
yosys hierarchy -check -top sequencer

# MAP
# The isolation cells of the low-power set are kept out, because they are meant for power domains.
yosys synth -flatten -top sequencer
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge
yosys check -assert -noinit

# WRITE
yosys tee -o build/rtl/sequencer_cells.stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/rtl/sequencer_cells.v
