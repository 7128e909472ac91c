* test board around portlase; each deck adds the chip, vdd, vddl, the laser anode supply
* (anode), the sources din_source, test_source and tclk_source, and the laser between anode and ldk

* data, tester clock and TEST from 50 ohm with 2 pF pins
rdin din_source din 50
cdin din 0 2p
rtest test_source test 50
ctest test 0 2p
rtclk tclk_source tclk 50
ctclk tclk 0 2p

* set currents from the 2.5 V reference, resistors sized for a 0.3 V pin
vreference reference 0 2.5
rset1 reference set1_sense 2135.9
vset1 set1_sense iset1 0
cset1 iset1 0 2p
rset0 reference set0_sense 23158
vset0 set0_sense iset0 0
cset0 iset0 0 2p

* photodiode filter capacitor and pin
.param cpd_board=200p
cpd pd 0 {cpd_board}
cpd_pin pd 0 2p

* tester inputs on the logic outputs
cpass pass 0 5p
cdone done 0 5p
