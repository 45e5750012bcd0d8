# Sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]
file mkdir $build

# read and elaborate
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# map to the kit cells
# Keep to drive strength 1 and leave out the kit's special cells (probes, low-power, delay).
set avoid {*_2 *_4 *_6 *_8 *_12 *_16 *lpflow* *probe* *dlygate* *dlymetal* *clkdly* *clkbuf* *clkinv*}
set dont_use {}
foreach pattern $avoid { lappend dont_use -dont_use $pattern }
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_merge -share_all
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
hierarchy -top sequencer -purge_lib
check -assert
tee -o $build/sequencer.stat stat -liberty $liberty

# write the netlist
write_json $build/sequencer.json
