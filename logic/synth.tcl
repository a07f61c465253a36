# ----------------------------------------------------------------------------
# synth.tcl   Maps trefa_scan to the sg13g2 standard cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_verilog -sv logic/trefa_scan.sv
hierarchy -check -top trefa_scan
synth -top trefa_scan -flatten

# Cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# Clock buffer
# CLK arrives with 5 ns edges, which would hold the clock inverter of every
# flip-flop half on for nanoseconds. One buffer takes the slow edge alone.
setattr -set clkbuf_sink 1 =sg13g2_dfrbpq_1/w:CLK
clkbufmap -buf sg13g2_buf_1 X:A trefa_scan

# Output buffers
# Every output leaves through a buffer of its own, which drives the select
# wires and the ADC's inputs. The buffers also mark the edge of the core
# that the array benches may run in Icarus.
iopadmap -bits -outpad sg13g2_buf_1 A:X trefa_scan
splitnets -ports
opt_clean -purge

tee -o build/scan/stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr build/scan/trefa_scan.v
