.subckt sink gate ldk pgnd vss sense

* 100 units of 30u, gm_eff 31 to 48 mS over the in-range currents with about 3 pF of gate
xmain ldk gate sense vss sg13_hv_nmos w=30u l=0.45u ng=2 m=100

* 100 units of 1.39 kOhm in parallel, 13.9 Ohm at tt and 15.5 Ohm at ss_hot
xdegen sense pgnd vss rppd w=2u l=10.5u m=100

.ends sink
