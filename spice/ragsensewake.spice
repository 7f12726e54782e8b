* ragsensewake macro top

.include sa_analog.spice
.include ../build/seq/wake_seq.spice
.include ../build/seq/kit_cells.spice

.subckt ragsensewake VDD VSS BL BLB IREF CLK PD PCH SAE DOUT READY
xana VDD VSS BL BLB IREF PD PCH SAE DOUT READY seq_ready seq_hold vdds seq_rst_n sa_analog
xseq CLK seq_rst_n seq_ready seq_hold vdds VSS wake_seq
.ends ragsensewake
