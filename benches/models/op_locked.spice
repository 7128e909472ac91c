* the deck sets op_monitor and op_selected from its operating point; a monitor current more than
* 2% from the selected pin current means the operating point is not the locked loop, which
* ngspice's transient fallback can leave behind unnoticed
.control
if op_selected le 0
  echo "ERROR: the selected pin current at the operating point is not positive"
  quit 1
end
let op_lock_error_pct = abs(op_monitor / op_selected - 1) * 100
echo "op_lock_error_pct = $&op_lock_error_pct"
if op_lock_error_pct gt 2
  echo "ERROR: the operating point's monitor current is more than 2% from the selected pin current"
  quit 1
end
.endc
