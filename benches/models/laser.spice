* edge-emitting laser with its back-facet monitor photodiode
* threshold 4 mA exp((T + 40)/116 K), which is 14 mA at 105 C
* forward voltage 1.8 V at 30 mA when cold, lower when hot
.subckt laser anode cathode monitor params: eta=0.08 knee=20u
rseries anode junction 20
djunction junction drive laser_junction
vdrive drive cathode 0
cpackage anode cathode 4p

* monitor current leaves the photodiode cathode
vmonitor monitor photocurrent 0
bmonitor photocurrent 0 i = {eta} * softplus(i(vdrive) - 4m * exp((temper + 40) / 116), {knee})
cphotodiode monitor 0 5p

.func softplus(x, w) = x > 20 * w ? x : w * ln(1 + exp(x / w))
.model laser_junction d is=3.5e-11 n=2 eg=1.6 rs=0
.ends laser
