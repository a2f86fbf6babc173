* Cultrim controller, its RTL through d_cosim

* The RTL runs in Icarus from build/ctl/cultrim_ctl_cosim.vvp, which
* tests/ctl/cosim.tcl compiles, and ngspice must start in the project's root
.subckt cultrim_ctl clk en cmp fast code0 code1 code2 code3 dcode0 dcode1 dcode2 dcode3 boost ready vdd vss
abridge_in [clk en cmp fast code0 code1 code2 code3] [dclk den dcmp dfast dcode_in0 dcode_in1 dcode_in2 dcode_in3] ctl_in
actl [dclk den dcmp dfast dcode_in0 dcode_in1 dcode_in2 dcode_in3] [ddcode0 ddcode1 ddcode2 ddcode3 dboost dready] ctl_rtl
abridge_out [ddcode0 ddcode1 ddcode2 ddcode3 dboost dready] [dcode0 dcode1 dcode2 dcode3 boost ready] ctl_out
.model ctl_in adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model ctl_rtl d_cosim(simulation="ivlng" sim_args=["build/ctl/cultrim_ctl_cosim.vvp"])
.model ctl_out dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends cultrim_ctl
