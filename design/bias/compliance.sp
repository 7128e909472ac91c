bias output compliance, the amp output swept by a source after start-up
.include spice/bias.spice
.options method=gear reltol=1e-4

vsupply vdd 0 pwl(0 0 5u {vdd})
xbuffer ib_buffer ib_buffer 0 0 sg13_hv_nmos w=2u l=1u
xsteering ib_steering ib_steering 0 0 sg13_hv_nmos w=32u l=4u ng=2
* amp output held at 0.8 V by a source, then ramped to vdd once the core runs
vamp ib_amp 0 pwl(0 0.8 20u 0.8 60u {vdd})
xdriver ib_driver ib_driver 0 0 sg13_hv_nmos w=2u l=1u
xwindow ib_window ib_window 0 0 sg13_hv_nmos w=2u l=1u
xhold_bias ib_hold ib_hold 0 0 sg13_hv_nmos w=4u l=1u

xdut vdd 0 ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good bias

.control
save i(vamp) v(ib_amp)
tran 20n 60u
meas tran amp_nominal find i(vamp) at=19u
let target = 0.99*amp_nominal
meas tran top_level find v(ib_amp) when i(vamp)=$&target cross=last
let amp_ua = -amp_nominal*1e6
echo "amp output $&amp_ua uA at 0.8 V, within 1% up to $&top_level V"
.endc
.end
