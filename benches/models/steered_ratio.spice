* ratio of the current steered into PD in the '1' and '0' states, from a transient that
* holds '1' and then '0': the deck sets steered_probe to the current into PD and the
* windows one_from, one_to, zero_from and zero_to
.control
if $?steered_probe = 0
  echo "ERROR: steered_probe is not set"
  quit 1
end

* a failed measure keeps the value set here
let pd_one = 0
let pd_zero = 0
meas tran pd_one avg $steered_probe from=$one_from to=$one_to
meas tran pd_zero avg $steered_probe from=$zero_from to=$zero_to
if pd_one le 0 or pd_zero le 0
  echo "ERROR: no current steered into PD in one of the states"
  quit 1
end

let pd_one_ma = pd_one * 1e3
let pd_zero_ua = pd_zero * 1e6
let ratio_db = 10 * log10(pd_one / pd_zero)
echo "pd_one_ma = $&pd_one_ma"
echo "pd_zero_ua = $&pd_zero_ua"
echo "ratio_db = $&ratio_db"
.endc
