* set currents over the last half of the transient, at most its last 10 us,
* which must lie within 2% of 1.03 mA and 95 uA
.control
let pin_stop = time[length(time) - 1]
let pin_start = pin_stop / 2
if pin_stop - 10u gt pin_start
  let pin_start = pin_stop - 10u
end
meas tran iset1 avg i(vset1) from=$&pin_start to=$&pin_stop
meas tran iset0 avg i(vset0) from=$&pin_start to=$&pin_stop
let iset1_ma = iset1 * 1e3
let iset0_ua = iset0 * 1e6
echo "iset1_ma = $&iset1_ma"
echo "iset0_ua = $&iset0_ua"
if abs(iset1 / 1.03m - 1) gt 0.02 or abs(iset0 / 95u - 1) gt 0.02
  echo "ERROR: a set current is more than 2% from its tested value"
  quit 1
end
.endc
