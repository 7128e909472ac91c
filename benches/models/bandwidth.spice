* -3 dB bandwidth of v(aout)/v(pd) in the ac plot just run, printed as bandwidth_mhz; the first
* point must lie on the flat part of the response. ngspice stops with an error if the response
* never falls 3 dB below it, so that no earlier value is printed again.
.control
let transfer = abs(v(aout) / v(pd))
let flat = transfer[0]
let cut = flat / sqrt(2)
let below = transfer lt cut
if vecmax(below) eq 0
  echo "ERROR: the response from pd to aout never falls 3 dB below its first point"
  quit 1
end
meas ac bandwidth_hz when transfer=cut fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
echo "flat_gain = $&flat"
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc
