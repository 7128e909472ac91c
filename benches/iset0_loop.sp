portlase iset0_loop: the ISET0 input's follower loop by double injection
.param pin_cap=2p

.include spice/portlase.spice
.include build/rtl/sequencer_model.spice
.include benches/models/laser.spice
.include benches/models/board.spice

* the follower loop of ISET0 opened between its output and the pin device's gate
xchip vdd 0 0 vddl din iset1 iset0 pd ldk test tclk pass done
+ aout aout fvf1 fvf1 loop_out loop_in reg1 reg1 reg0 reg0 aout pd portlase_core
vinject loop_out loop_in dc 0 ac 1
iinject 0 loop_in dc 0 ac 0

* board capacitance on the pin beyond the 2 pF of the test board
cboard iset0 0 {max(pin_cap - 2p, 1f)}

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
