Sonzero trim DAC through the OTA in unity feedback, all 64 codes, search residual and held-code drift

* every block the bench needs; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice

vsup vdd 0 {vdd}
iref vdd iref 5u
xbias iref vbp vdd 0 bias

* The code is one source whose value each bit decodes, so that a DC sweep over it walks the codes,
* each from the last one's solution: started afresh at every code, the op of the extracted DAC at
* slow_cold once stopped at code 63 with the unit bias 30 mV off and out 14 steps low. The bits
* reach the DAC as ideal levels: the kit buffers that drive them in the product put out the rails
* at DC, where the DAC's switch gates draw no current, and without them a code takes half the
* time to solve. short still comes through its buffer, as it does not change within a sweep.
vcode code 0 0
bb0 b0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
bb1 b1 0 v = {vdd}*(floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
bb2 b2 0 v = {vdd}*(floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
bb3 b3 0 v = {vdd}*(floor(v(code)/8 + 0.0625) - 2*floor(v(code)/16 + 0.03125))
bb4 b4 0 v = {vdd}*(floor(v(code)/16 + 0.03125) - 2*floor(v(code)/32 + 0.015625))
bb5 b5 0 v = {vdd}*floor(v(code)/32 + 0.015625)
vshort dshort 0 0
xbufshort short dshort vdd 0 sg13g2_buf_1
xdac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd 0 trim_dac

* unity feedback at 0.3 V, so out reads the input-referred offset directly
* vknown is a known input offset for the residual check, zero elsewhere
vcm cm 0 0.3
rsrc cm src 5k
vknown inp src 0
* choppers held straight
xota inp out out vbp trim_a trim_b vdd 0 vdd 0 ota_core
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
* KLU, ngspice's other sparse solver, gave the figures of the default one to 1e-5 at 89 % of the time
option klu
* loop vectors live in the const plot, where every later op plot can reach them
op
let rail = v(vdd)
setplot const
let supply = op1.rail
* all 64 codes in one sweep
dc vcode 0 63 1
let trim_out = v(out)
set sweep = $curplot
setplot const
let outs = {$sweep}.trim_out
if length(outs) ne 64
  echo "Error: the code sweep did not give 64 codes"
end

* out must stay inside the second stage's range at every code
let lowest = vecmin(outs)
let highest = vecmax(outs)
if lowest < 0.15 | highest > supply - 0.2
  echo "Error: out leaves 0.15 V to vdd - 0.2 V over the codes"
end

let mid = (outs[31] + outs[32])/2
let reach_up_mv = 1000*(outs[63] - mid)
let reach_down_mv = 1000*(mid - outs[0])
let steps = 1000*(outs[1,63] - outs[0,62])
let largest_step_mv = vecmax(steps)
let smallest_step_mv = vecmin(steps)
let out_lowest_v = lowest
let out_highest_v = highest
print reach_up_mv reach_down_mv largest_step_mv smallest_step_mv out_lowest_v out_highest_v

* major carry against the mean step
setplot const
let mean_step_mv = 1000*(outs[63] - outs[0])/63
let carry_step_mv = 1000*(outs[32] - outs[31])
let carry_ratio = carry_step_mv/mean_step_mv
print mean_step_mv carry_step_mv carry_ratio

* search residual around the boundary between codes 31 and 32
* The known offset is put 2 uV either side of where out crosses 0.3 V at the trial code 32 with
* short high, and bit 5 is decided from the sign there. The held code is then simulated with
* short low. The two ends of the residual must lie near minus and plus half a step.
let known = vector(2)
let trial = vector(2)
let residual = vector(2)
let side = 0
alter vcode dc = 32
alter vshort dc = $&supply
op
let known[0] = 0.3 - v(out) - 2e-6
let known[1] = 0.3 - v(out) + 2e-6
while side < 2
  let level = known[side]
  alter vknown dc = $&level
  alter vcode dc = 32
  alter vshort dc = $&supply
  op
  let trial[side] = v(out)
  if trial[side] > 0.3
    alter vcode dc = 31
    op
    if v(out) > 0.3
      echo "Error: the search would not settle on code 31 above the boundary"
    end
  end
  alter vshort dc = 0
  op
  let residual[side] = v(out) - 0.3
  let side = side + 1
end
alter vknown dc = 0
if trial[0] > 0.3 | trial[1] < 0.3
  echo "Error: bit 5 decisions around the boundary are not below, then above"
end
let residual_high_mv = 1000*residual[0]
let residual_low_mv = 1000*residual[1]
print residual_low_mv residual_high_mv
if residual_high_mv < 0.3*mean_step_mv | residual_high_mv > 0.7*mean_step_mv
  echo "Error: the residual's high end is not near half a step"
end
if residual_low_mv > -0.3*mean_step_mv | residual_low_mv < -0.7*mean_step_mv
  echo "Error: the residual's low end is not near minus half a step"
end

* drift of a held code from a 20 C room to 35 C on skin, trim of a 4 mV offset
setplot const
let held = vector(6)
let index = 0
foreach celsius 20 35
  set temp = $celsius
  * codes 31 and 32 either side of the carry, then 63 reached from 62, each pair in one sweep
  dc vcode 31 32 1
  let drift_out = v(out)
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.drift_out
  let held[index] = swept[1]
  let held[index + 1] = swept[0]
  dc vcode 62 63 1
  let drift_out = v(out)
  set sweep = $curplot
  setplot const
  let swept = {$sweep}.drift_out
  let held[index + 2] = swept[1]
  let index = index + 3
end
let trim_room = held[2] - (held[0] + held[1])/2
let trim_skin = held[5] - (held[3] + held[4])/2
let drift_15k_mv = 4*abs(trim_skin/trim_room - 1)
print drift_15k_mv

* transfer over the codes for the datasheet, on a plot of its own with the code as scale
setplot new
let trim_code = vector(64)
setscale trim_code
let out_v = const.outs
set wr_singlescale wr_vecnames
wrdata trim_transfer.txt out_v
.endc
.end
