Sonzero trim DAC through the OTA in unity feedback, all 64 codes, search residual and held-code drift

* every block the bench needs; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice

vsup vdd 0 {vdd}
* 5 uA through a PMOS mirror on a supply of its own, as a reference source with its own output
* capacitance: from an ideal source into the bias block's switch, one mismatch sample at tt stopped
* with "timestep too small" at node iref at a count
vrsup rsup 0 {vdd}
iset rset 0 5u
xref_diode rset rset rsup rsup sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xref_out iref rset rsup rsup sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xbias iref vbp vdd 0 0 bias

* The six bits count up once every 5 us, so one transient walks the 64 codes, each settling from
* the last through the circuit's own capacitances. A DC sweep over the codes needed gmin stepping
* at nearly every code (about 1000 Newton iterations a code), and on KLU once ended on a false
* point at code 47 (0.43 mV low) after a transient operating point. The operating points further
* down take their code from vcode, which each bit decodes in series with its pulse source; vcode
* is zero while the staircase runs, and a pulse source gives its dc value of zero in an operating
* point. The bits reach the DAC as ideal levels: the kit buffers that drive them in the product put
* out the rails at DC, where the DAC's switch gates draw no current. short still comes through its
* buffer.
vcode code 0 0
bd0 d0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
bd1 d1 0 v = {vdd}*(floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
bd2 d2 0 v = {vdd}*(floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
bd3 d3 0 v = {vdd}*(floor(v(code)/8 + 0.0625) - 2*floor(v(code)/16 + 0.03125))
bd4 d4 0 v = {vdd}*(floor(v(code)/16 + 0.03125) - 2*floor(v(code)/32 + 0.015625))
bd5 d5 0 v = {vdd}*floor(v(code)/32 + 0.015625)
vb0 b0 d0 dc 0 pulse(0 {vdd} 5u 50n 50n 4.95u 10u)
vb1 b1 d1 dc 0 pulse(0 {vdd} 10u 50n 50n 9.95u 20u)
vb2 b2 d2 dc 0 pulse(0 {vdd} 20u 50n 50n 19.95u 40u)
vb3 b3 d3 dc 0 pulse(0 {vdd} 40u 50n 50n 39.95u 80u)
vb4 b4 d4 dc 0 pulse(0 {vdd} 80u 50n 50n 79.95u 160u)
vb5 b5 d5 dc 0 pulse(0 {vdd} 160u 50n 50n 159.95u 320u)
vshort dshort 0 0
xbufshort short dshort vdd 0 sg13g2_buf_1
xdac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd 0 0 trim_dac

* unity feedback at 0.3 V, so out reads the input-referred offset directly
* vknown is a known input offset for the residual check, zero elsewhere
vcm cm 0 0.3
rsrc cm src 5k
vknown inp src 0
* choppers held straight
xota inp out out vbp trim_a trim_b vdd 0 vdd 0 ota_core
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
* The default solver throughout: on KLU the staircase of one mismatch sample stopped with a time
* step too small at a count, at no saving in time.

* all 64 codes, each read 50 ns before the next count
tran 200n 320u
let supply = v(vdd)[0]
let trim_out = v(out)
let count = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/supply
set staircase = $curplot
setplot new
set readings = $curplot
compose read_at start=4.95u stop=319.95u step=5u
setscale read_at
let outs = interpolate({$staircase}.trim_out)
let codes_read = interpolate({$staircase}.count)

* loop vectors live in the const plot, where every later plot can reach them
setplot const
let supply = {$staircase}.supply
let outs = {$readings}.outs
if length(outs) ne 64
  echo "Error: the staircase did not give 64 codes"
end
let code_error = vecmax(abs({$readings}.codes_read - vector(64)))
if code_error > 0.01
  echo "Error: a reading fell off its code"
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
* Codes 31, 32 and 63 follow each other for 5 us each in one short transient at each temperature,
* so code 63 settles from code 32 as in the staircase rather than from a new operating point. The
* dc values match each source's level at the start, whichever of the two the operating point takes.
alter vcode dc = 0
let bit = 0
while bit < 5
  set source = vb$&bit
  alter {$source} dc = $&supply
  alter @{$source}[pwl] = [ 0 $&supply 5u $&supply 5.05u 0 10u 0 10.05u $&supply ]
  let bit = bit + 1
end
alter vb5 dc = 0
alter @vb5[pwl] = [ 0 0 5u 0 5.05u $&supply ]
setplot const
let held = vector(6)
let index = 0
foreach celsius 20 35
  set temp = $celsius
  tran 100n 15u
  let drift_out = v(out)
  let drift_count = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5))/v(vdd)
  set sequence = $curplot
  setplot new
  set readings = $curplot
  compose read_at values 4.95u 9.95u 14.95u
  setscale read_at
  let outs_read = interpolate({$sequence}.drift_out)
  let codes_read = interpolate({$sequence}.drift_count)
  setplot const
  let codes_held = {$readings}.codes_read
  if abs(codes_held[0] - 31) > 0.01 | abs(codes_held[1] - 32) > 0.01 | abs(codes_held[2] - 63) > 0.01
    echo "Error: the drift sequence did not hold codes 31, 32 and 63"
  end
  let outs_held = {$readings}.outs_read
  let held[index] = outs_held[1]
  let held[index + 1] = outs_held[0]
  let held[index + 2] = outs_held[2]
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

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
