# Synthesis of the SAR logic
yosys -import

set liberty $::env(LIBERTY)
set out $::env(SYNTH_OUT)

# read and map
read_liberty -lib $liberty
foreach source [lsort [glob rtl/*.sv]] {
    read_slang $source
}
hierarchy -check -top andante_logic
synth -top andante_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# tie constants to kit cells and write the netlists
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_json $out/andante_logic.json
write_verilog -noattr $out/andante_logic.v
