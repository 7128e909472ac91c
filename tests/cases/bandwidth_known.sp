known response: gain 10 from pd to aout with poles at 100 MHz and 400 MHz
iac 0 pd dc 0 ac 1
rpd pd 0 1k
ebuffer first 0 pd 0 10
rfirst first second 1k
* 1 / (2 pi 1k 100meg) and 1 / (2 pi 1k 400meg)
csecond second 0 1.5915494p
ebuffer2 third 0 second 0 1
rthird third aout 1k
caout aout 0 0.39788736p

.control
set num_threads=1
ac dec 100 1k 10g
.endc
.include ../../benches/models/bandwidth.spice
.end
