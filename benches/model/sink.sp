model block run: sink current against its gate voltage, ldk at 1.5 V

vgate gate 0 1.0
vldk ldk 0 1.5
xsink gate ldk 0 0 sense sink
cw_sense sense 0 20f

.control
set num_threads=1
dc vgate 0.3 2.2 1m
let isink = -i(vldk)
wrdata sink_dc.txt isink
.endc
.end
