# Synthesis of sar_logic to sky130_fd_sc_hd; run as: TMPDIR=/tmp yosys -c scripts/synth_sar_logic.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/sar_logic.sv
synth -top sar_logic -flatten

# The output register has no reset, but it is mapped to a resettable flop with the reset tied
# off so that every flop of the block is of one family.
dfflibmap -liberty $liberty -dont_use *dfxtp* -dont_use *dfxbp* -dont_use *edfxtp* -dont_use *dlx* -dont_use *sdf*
opt
abc -liberty $liberty
opt -purge

# no constants or assigns may reach the SPICE netlist
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# The MSB pairs drive the largest driver gates (80 fF on dp8), so they get the x4 flop.
chtype -set sky130_fd_sc_hd__dfrtp_4 w:dp?8? w:dn?8? w:dp?7? w:dn?7? %u %u %u {%ci1:+[Q]} t:sky130_fd_sc_hd__dfrtp_1 %i

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/sar_logic.v
