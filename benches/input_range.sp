Sonzero input range of the closed loop, DC sweep of the bridge imbalance, static mid code

* every leaf block; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice
.include netlist/comparator.spice
.include netlist/input_switch.spice
.include netlist/feedback.spice
.include netlist/chop_driver.spice
.include netlist/sonzero.spice

vsup vdd 0 {vdd}
iref vdd iref 5u

* bridge of the bench, 10 kOhm arms from 0.6 V
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k

* the input is the bridge's open-circuit imbalance, in series with its 5 kOhm
vin sig mid dc 0

* mid code 32, signal mode, comparator idle, choppers straight
vcode5 trim5 0 {vdd}
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp 0 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
* The gain is a derivative of out over steps of 20 uV (2 mV at out), so the solution must be
* far tighter than reltol=1e-4 allows for the 1 % points to stand above its noise. With the
* choppers' switches in the core, reltol=1e-6 and abstol=1e-14 left ngspice without an operating
* point at most points of the sweep at slow_cold; at tt, where both run, reltol=1e-5 put the 1 % points
* within 0.2 % of those of reltol=1e-6.
option reltol=1e-5 vntol=1e-8 abstol=1e-12
let start = -4m
let stop = 12m
* 20 uV put the 1 % points within 0.2 % of those of 10 uV steps (tt) in half the time
let step = 20u
dc vin $&start $&stop $&step

let imbalance = v(sig) - v(mid)
let error = v(out) - v(ref)
let gain = deriv(error)
let count = length(imbalance)
let zero = floor(-start/step + 0.5)
if abs(imbalance[zero]) > step/10
  echo "Error: the sweep has no point at zero imbalance"
end
let gain_zero = gain[zero]
let gain_zero_db = 20*log10(abs(gain_zero))
let deviation = abs(gain/gain_zero - 1)

* walk out from zero to the first point beyond 1 %, then interpolate
let low = zero
while low > 0 & deviation[low] <= 0.01
  let low = low - 1
end
if deviation[low] <= 0.01
  echo "Error: the gain stays within 1 % down to the sweep's low end, widen the sweep"
end
let inside = deviation[low + 1]
let share = (0.01 - inside)/(deviation[low] - inside)
let range_low_mv = -1000*(imbalance[low + 1] + share*(imbalance[low] - imbalance[low + 1]))

let high = zero
while high < count - 1 & deviation[high] <= 0.01
  let high = high + 1
end
if deviation[high] <= 0.01
  echo "Error: the gain stays within 1 % up to the sweep's high end, widen the sweep"
end
let inside = deviation[high - 1]
let share = (0.01 - inside)/(deviation[high] - inside)
let range_high_mv = 1000*(imbalance[high - 1] + share*(imbalance[high] - imbalance[high - 1]))

* output swing at the two 1 % points
let output = v(out)
let out_low_v = output[low]
let out_high_v = output[high]
print gain_zero_db range_low_mv range_high_mv out_low_v out_high_v

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
