* loop gain by double injection at a break from loop_out (the return side) to loop_in
* (the forward side): the deck places vinject loop_out loop_in dc 0 ac 1 and
* iinject 0 loop_in dc 0 ac 0, and sets loop_start and loop_stop. With closed_probe set
* to the loop's output current, it also places iclosed 0 pd dc 0 ac 0 and compares the
* closed-loop response from iclosed to that current with L/(1+L).
.control
ac dec 40 $loop_start $loop_stop
let tv = -v(loop_out) / v(loop_in)
set voltage_plot = $curplot
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 $loop_start $loop_stop
let ti = -i(vinject) / (1 + i(vinject))
let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
set loop_plot = $curplot
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
wrdata loop_gain.txt loop_db loop_phase
let lf_gain_db = loop_db[0]
let loop_sign = real(loop[0]) / abs(real(loop[0]))
echo "lf_gain_db = $&lf_gain_db"
echo "loop_sign = $&loop_sign"
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + crossover_phase
echo "phase_margin_deg = $&phase_margin_deg"

* gain margin, the smallest over every frequency where the phase is beyond -180 degrees
let beyond = loop_phase le -180
if vecmax(beyond) gt 0
  let gain_margin_db = -vecmax(loop_db * beyond - 1000 * (1 - beyond))
  echo "gain_margin_db = $&gain_margin_db"
else
  let gain_margin_db = -loop_db[length(loop_db) - 1]
  echo "gain_margin_db = $&gain_margin_db"
  echo "note: the phase stays above -180 degrees up to $loop_stop Hz, so the gain margin printed is the loop attenuation there, a lower bound"
end

if $?closed_probe
  alter @iinject[acmag] = 0
  alter @iclosed[acmag] = 1
  ac dec 40 $loop_start $loop_stop
  let response_db = db($closed_probe)
  let predicted_db = db({$loop_plot}.loop / (1 + {$loop_plot}.loop))
  let inside = real(frequency) le 10 * {$loop_plot}.crossover_hz
  let closed_loop_error_db = vecmax(abs(response_db - predicted_db) * inside)
  echo "closed_loop_error_db = $&closed_loop_error_db"
end
.endc
