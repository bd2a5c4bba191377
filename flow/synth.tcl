# ---------------------------------------------------------------------------
# synth.tcl  Yosys synthesis of the sequencer to sg13g2_stdcell
# ---------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set source  $::env(RTL)
set netlist $::env(NETLIST)

# read and elaborate
read_liberty -lib $liberty
read_slang $source
hierarchy -check -top sequencer

# generic synthesis
synth -flatten -top sequencer

# map to kit cells
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean

# ties and output buffers
# Every output leaves through its own buffer, which also drives the
# analog gates. Inputs get none, because the macro adds no port buffers.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
iopadmap -bits -outpad sg13g2_buf_1 A:X
splitnets -ports
opt_clean -purge

# report and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
