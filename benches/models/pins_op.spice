* set currents at the operating point, which must lie within 2% of 1.03 mA and 95 uA
.control
let iset1_ma = op_iset1 * 1e3
let iset0_ua = op_iset0 * 1e6
echo "iset1_ma = $&iset1_ma"
echo "iset0_ua = $&iset0_ua"
if abs(op_iset1 / 1.03m - 1) gt 0.02 or abs(op_iset0 / 95u - 1) gt 0.02
  echo "ERROR: a set current is more than 2% from its tested value"
  quit 1
end
.endc
