# ts_logic mapped to the sg13g2 standard cells, for the power bench
yosys -import

set liberty $::env(LIBERTY)

# Elaborate
read_liberty -lib $liberty
read_slang rtl/ts_logic.sv --top ts_logic
hierarchy -check -top ts_logic
synth -top ts_logic -flatten

# Map to kit cells
# The kit has no plain set flip-flop, so dfflibmap builds the flops that reset to 1 from
# reset flops with inverters on D and Q.
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# Report and write
tee -o build/ts_logic_cells.stat stat -liberty $liberty
check -assert
write_json build/ts_logic_cells.json
write_verilog -noattr -noexpr build/ts_logic_cells.v
