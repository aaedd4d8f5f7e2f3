yosys -import

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* -dont_use *clkinv* -dont_use *clkdly*}

read_liberty -lib $library
read_verilog -sv rtl/warlet_seq.sv
hierarchy -check -top warlet_seq
synth -top warlet_seq -flatten
opt_clean -purge

# MAPPING
dfflibmap -liberty $library {*}$dont_use
opt
abc -liberty $library {*}$dont_use
opt_clean -purge
splitnets -ports
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
yosys rename -enumerate
check -assert

# OUTPUTS
tee -o $out/warlet_seq.stat stat -liberty $library
write_verilog -noattr -noexpr -nohex -nodec $out/warlet_seq.v
write_json $out/warlet_seq.json
