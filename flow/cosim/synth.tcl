# Sequencer gate-level netlist for d_cosim

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# kit cells as black boxes, then the RTL
yosys read_liberty -lib $liberty
yosys read_slang $::env(RTL)
yosys hierarchy -check -top gavot_seq

# generic synthesis, then map to the kit's cells
yosys synth -top gavot_seq -flatten
# The low-power isolation cells are skipped, as in the flow's synthesis.
yosys dfflibmap -dont_use *lpflow* -liberty $liberty
yosys abc -dont_use *lpflow* -liberty $liberty
yosys opt_clean -purge

# output ports buffered, as the flow's port buffering does
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_4 A:X
yosys opt_clean -purge

# constants from tie cells, so that no output is a bare 1'b0 or 1'b1
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr $netlist
