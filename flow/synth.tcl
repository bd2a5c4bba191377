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
# Only EXC_ONB and READY get a buffer, because each buffer leaks about
# 5 nA in power-down at fast. EXC_ONB would otherwise be a feedthrough of
# PD, with the switch's 10 um gate on the PD pin, and READY leaves the
# macro for a load that the macro does not know. BIAS_EN and AMP_EN drive
# only gates inside the macro. Inputs get no buffer, because the macro
# adds no port buffers.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
iopadmap -bits -outpad sg13g2_buf_1 A:X sequencer/exc_onb sequencer/ready
splitnets -ports
opt_clean -purge

# report and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
