# Sequencer synthesis

yosys -import

set root    $::env(ROOT)
set liberty $::env(SEQ_LIBERTY)
set out     $::env(SEQ_OUT)

# Read cells and RTL
read_liberty -lib $liberty
read_slang $root/rtl/vref_seq.sv --top vref_seq
hierarchy -check -top vref_seq

# Map to the kit cells
synth -top vref_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write
check -assert
tee -o $out/vref_seq_stat.txt stat -liberty $liberty
write_verilog -noattr $out/vref_seq_gl.v
