portlase copy0_loop: the ISET0 copy device's follower loop by double injection
.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* the loop that holds the ISET0 copy device's drain at the pin voltage, opened at the pass device's gate
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 fvf0 fvf0 reg1 reg1 loop_out loop_in aout pd portlase_core
vinject loop_out loop_in dc 0 ac 1
iinject 0 loop_in dc 0 ac 0

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vanode anode 0 {vdd}
xlaser anode ldk pd laser eta=0.08
vdin din_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0

.options method=gear reltol=1e-4 rshunt=1e10

.control
op
let op_iset1 = i(vset1)
let op_iset0 = i(vset0)
set loop_start = 1k
set loop_stop = 10g
.endc

.include benches/models/double_injection.spice
.control
setplot op1
.endc

.include benches/models/pins_op.spice
.end
