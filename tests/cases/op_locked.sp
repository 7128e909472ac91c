operating-point lock check on two known currents
.param monitor=1m selected=1m
imonitor 0 monitor {monitor}
vmonitor monitor 0 0
iselected 0 selected {selected}
vselected selected 0 0

.control
op
let op_monitor = i(vmonitor)
let op_selected = i(vselected)
.endc
.include ../../benches/models/op_locked.spice
.end
