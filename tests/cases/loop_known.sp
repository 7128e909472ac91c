loop of known margins through the double-injection combination
* pd node as in the IP, 100 kOhm and 200 pF
r2 pd 0 100k
cpd pd 0 200p

* amplifier with a 500 Ohm source at the break and 2 pF there
eamp amp_out 0 pd 0 10
rout amp_out loop_out 1k
cout loop_out 0 2p

* break, then a 1 kOhm load on the forward side
vinject loop_out loop_in dc 0 ac 1
iinject 0 loop_in dc 0 ac 0
rload loop_in 0 1k

* two more poles, then the monitor transconductance pulling current out of pd
ebuffer first 0 loop_in 0 1
rfirst first second 1k
csecond second 0 1.5p
ebuffer2 third 0 second 0 1
rthird third fourth 1k
cfourth fourth 0 1p
gmonitor probe 0 fourth 0 7.5m
vprobe pd probe 0
iclosed 0 pd dc 0 ac 0

.control
set loop_start = 1k
set loop_stop = 3g
set closed_probe = i(vprobe)
.endc
.include ../../benches/models/double_injection.spice
.end
