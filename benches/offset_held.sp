Sonzero offset of a held code over temperature, one mismatch sample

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
vin sig mid dc 0

* code, short and strobe as the logic drives them, into the kit buffers of the top level
vb0 trim0 0 0
vb1 trim1 0 0
vb2 trim2 0 0
vb3 trim3 0 0
vb4 trim4 0 0
vb5 trim5 0 0
vshort short 0 0
xdut vdd 0 iref sig ref out trim0 trim1 trim2 trim3 trim4 trim5 short 0 cmp 0 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

* temperature sensor for the control section
btemp celsius 0 v=temper
rtemp celsius 0 1meg

.control
* KLU halves this bench's time (ngspice's .noise does not run on it, so only DC benches use it)
option klu
* loop vectors live in the const plot, where every later op plot can reach them
setplot const
let supply = @vsup[dc]
let corner_temp = vector(1)
let bits = vector(6)*0

* search at the corner's temperature: inputs shorted, search cell on, reset code 32,
* each bit cleared when out sits above ref, as cal_ctrl does
alter vshort dc = $&supply
let bits[5] = 1
let bit = 5
while bit >= 0
  let bits[bit] = 1
  let level = bits[0]*supply
  alter vb0 dc = $&level
  let level = bits[1]*supply
  alter vb1 dc = $&level
  let level = bits[2]*supply
  alter vb2 dc = $&level
  let level = bits[3]*supply
  alter vb3 dc = $&level
  let level = bits[4]*supply
  alter vb4 dc = $&level
  let level = bits[5]*supply
  alter vb5 dc = $&level
  op
  if bit eq 5
    let corner_temp[0] = v(celsius)
  end
  if v(out) > v(ref)
    let bits[bit] = 0
  end
  let bit = bit - 1
end
let level = bits[0]*supply
alter vb0 dc = $&level
let level = bits[1]*supply
alter vb1 dc = $&level
let level = bits[2]*supply
alter vb2 dc = $&level
let level = bits[3]*supply
alter vb3 dc = $&level
let level = bits[4]*supply
alter vb4 dc = $&level
let level = bits[5]*supply
alter vb5 dc = $&level
setplot const
let code_held = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5]

* code held, search cell off, signal mode
alter vshort dc = 0

* Input-referred offset at the corner's temperature, 0 C, 70 C and the corner's again. Each
* divides out - ref by the gain to a 1 mV imbalance at the same temperature, from a two-point
* sweep whose second point starts from the first one's solution.
let temps = vector(4)
let temps[0] = corner_temp
let temps[1] = 0
let temps[2] = 70
let temps[3] = corner_temp
let offsets = vector(4)
let gains = vector(4)
let bias_v = vector(4)
let sensed = vector(4)
let index = 0
while index < 4
  let celsius_now = temps[index]
  option temp = $&celsius_now
  dc vin 0 1m 1m
  let error = v(out) - v(ref)
  let gains[index] = (error[1] - error[0])/1m
  let offsets[index] = error[0]/gains[index]
  let bias_v[index] = v(xdut.vbp)[0]
  let sensed[index] = v(celsius)[0]
  let index = index + 1
end
setplot const

let offset_corner_mv = 1000*offsets[0]
let offset_0c_mv = 1000*offsets[1]
let offset_70c_mv = 1000*offsets[2]
let offset_corner_again_mv = 1000*offsets[3]
let offset_held_mv = 1000*abs(offsets[1])
if abs(offsets[2]) > abs(offsets[1])
  let offset_held_mv = 1000*abs(offsets[2])
end
let gain_0c_db = 20*log10(gains[1])
let gain_70c_db = 20*log10(gains[2])
let vbp_0c_v = bias_v[1]
let vbp_70c_v = bias_v[2]
let temp_0c = sensed[1]
let temp_70c = sensed[2]
print code_held offset_corner_mv offset_0c_mv offset_70c_mv offset_corner_again_mv
print temp_0c temp_70c gain_0c_db gain_70c_db vbp_0c_v vbp_70c_v offset_held_mv

* the temperature must take effect, and the mismatch draw must stay
if abs(temp_0c) > 0.01 | abs(temp_70c - 70) > 0.01 | abs(sensed[3] - corner_temp) > 0.01
  echo "Error: the circuit did not reach the temperature set"
end
if abs(vbp_70c_v - vbp_0c_v) < 0.01
  echo "Error: the bias did not move between 0 C and 70 C"
end
if abs(offsets[3] - offsets[0]) > 5e-6
  echo "Error: the offset at the corner's temperature moved between the first and last reading"
end

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
