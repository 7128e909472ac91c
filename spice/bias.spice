.subckt bias vdd vss ib_buffer ib_steering ib_amp ib_driver ib_window ib_hold bias_good

* beta multiplier
* gm/id 12 at 10 uA, long channel for supply rejection
xdiode nbias nbias vss vss sg13_hv_nmos w=24u l=2u ng=2
* k = 4, gm/id 19
xwide pbias nbias source vss sg13_hv_nmos w=24u l=2u ng=2 m=4
* about 7.6 kOhm, sets 10 uA at tt
xdegen source vss vss rppd w=2u l=58.5u
* gm/id 8 at 10 uA
xpdiode pbias pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xpmirror nbias pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2

* cascode gate, two diodes below vdd
* copy of xdiode
xcasc_sink cgate nbias vss vss sg13_hv_nmos w=24u l=2u ng=2
* same as xpdiode, so the output devices keep one vsg of drain headroom
xcasc_top cmid cmid vdd vdd sg13_hv_pmos w=28u l=2u ng=2
* same as the output cascodes
xcasc_diode cgate cgate cmid vdd sg13_hv_pmos w=40u l=1u ng=2

* outputs, 10 uA each
* copies of xpdiode with gm/id 12 cascodes, within 1% up to 2.7 V at 3.0 V
xout_buffer obuffer pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_buffer ib_buffer cgate obuffer vdd sg13_hv_pmos w=40u l=1u ng=2
xout_steering osteering pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_steering ib_steering cgate osteering vdd sg13_hv_pmos w=40u l=1u ng=2
xout_amp oamp pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_amp ib_amp cgate oamp vdd sg13_hv_pmos w=40u l=1u ng=2
xout_driver odriver pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_driver ib_driver cgate odriver vdd sg13_hv_pmos w=40u l=1u ng=2
xout_window owindow pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_window ib_window cgate owindow vdd sg13_hv_pmos w=40u l=1u ng=2
xout_hold ohold pbias vdd vdd sg13_hv_pmos w=28u l=2u ng=2
xcas_hold ib_hold cgate ohold vdd sg13_hv_pmos w=40u l=1u ng=2

* start-up and bias good
* half a copy of xdiode against the reference, so sensed falls once the core runs
xsense sensed nbias vss vss sg13_hv_nmos w=12u l=2u
* reference, about 2 uA at tt from three narrow long devices in series
xref1 sensed vss ref1 vdd sg13_hv_pmos w=0.5u l=8u
xref2 ref1 vss ref2 vdd sg13_hv_pmos w=0.5u l=8u
xref3 ref2 vss vdd vdd sg13_hv_pmos w=0.5u l=8u
xgood_p bias_good sensed vdd vdd sg13_hv_pmos w=2u l=0.45u
xgood_n bias_good sensed vss vss sg13_hv_nmos w=1u l=0.45u
* trickle into nbias while bias_good is low
xtrickle nbias bias_good vdd vdd sg13_hv_pmos w=0.5u l=8u

.ends bias
