Sonzero chopped mode, whole circuit with cal_ctrl in d_cosim, both searches, one mismatch sample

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

* bridge of the bench, balanced until the step at 550 us (1 mV open-circuit)
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
vin sig mid pwl(0 0 550u 0 551u 1m)

* 100 kHz clock with rising edges at 5 us + n 10 us and 5 ns edges, from a smooth source: a pulse
* source's corners are breakpoints, and the steps after them took a quarter of the CPU time
bclk clk_src 0 v = {vdd}/2*(1 + tanh(640*sin(2*pi*100k*(time - 5u))))

* reset over one clock edge, cal_en 0.5 us after the edge at 15 us, chop_en high from the start
vrst rst_src 0 pwl(0 0 12u 0 12.005u {vdd})
vcal cal_src 0 pwl(0 0 15.5u 0 15.505u {vdd} 30u {vdd} 30.005u 0)
vchop chop_en 0 {vdd}
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rcal cal_src cal_en 1k

xdut vdd 0 iref sig ref out clk rst_n cal_en done sat chop_en 0 sonzero
xsampler out 0 cap_cmim w=36.51u l=36.51u
cdone done 0 10f
csat sat 0 10f

* step and tolerance of the calibration bench
.tran 500n 585u

.control
save v(vdd) v(out) v(ref) v(done) v(sat) v(cal_en) v(xdut.cmp) v(xdut.cmp_clk) v(xdut.chop)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5)
* KLU as in the calibration bench. On the schematic it once needed 16 iterations a time point in the
* crossed phase against 4 for the default solver; with every block extracted it keeps 4.3 and takes
* half the time, with the codes, offset and ripple unchanged (tt, seed 1: 0.0262 against 0.0260 mV).
* The time step's tolerance as in the calibration bench.
option reltol=1e-3 klu chgtol=5e-16
set xtrtol=7
run
let supply = v(vdd)[0]
let half = supply/2
let error = v(out) - v(ref)
let code = (v(xdut.trim0) + 2*v(xdut.trim1) + 4*v(xdut.trim2) + 8*v(xdut.trim3) + 16*v(xdut.trim4) + 32*v(xdut.trim5))/supply

* timing; done is due at 505 us, 20 us ahead of the averaging window
meas tran enable_at when v(cal_en)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
let chop_cal_time_us = 1e6*(done_at - enable_at)
if done_at > 515u
  echo "Error: done came after the start of the averaging window"
end

* twelve strobes, each decision at a rail
let unresolved = 0
let strobe = 1
while strobe <= 12
  meas tran sample_at when v(xdut.cmp_clk)=$&half fall=$&strobe
  meas tran decision find v(xdut.cmp) at=sample_at
  if decision > 0.1*supply & decision < 0.9*supply
    let unresolved = unresolved + 1
  end
  let strobe = strobe + 1
end
if unresolved > 0
  echo "Error: the comparator was unresolved at a sampling edge"
end

* The code changes at every rising clock edge (5 us + n 10 us) after done, so each phase's code
* is read halfway between two edges.
meas tran code_a find code at=530u
meas tran phase_a find v(xdut.chop) at=530u
meas tran code_b find code at=540u
meas tran phase_b find v(xdut.chop) at=540u
if abs(phase_a - phase_b) < half
  echo "Error: chop did not toggle between two clock edges"
end
if phase_a > half
  let code_crossed = code_a
  let code_straight = code_b
else
  let code_straight = code_a
  let code_crossed = code_b
end
meas tran sat_after find v(sat) at=545u

* out - ref averaged over one whole chop period, before and after the bridge step
meas tran error_balanced avg error from=525u to=545u
meas tran error_step avg error from=565u to=585u
meas tran error_max max error from=525u to=545u
meas tran error_min min error from=525u to=545u
let gain = (error_step - error_balanced)/1m
let chop_gain_db = 20*log10(gain)
let chop_offset_mv = 1000*abs(error_balanced)/gain
let chop_ripple_mv = 1000*(error_max - error_min)
print code_straight code_crossed sat_after unresolved chop_cal_time_us chop_gain_db chop_offset_mv chop_ripple_mv

* out - ref as a sampler reads it, in the last 4 us before each rising clock edge of the averaging
* window (535 us and 545 us), one reading from each phase and clear of the spike at the chop edges
meas tran settled_a avg error from=531u to=535u
meas tran settled_b avg error from=541u to=545u
let chop_offset_sampled_mv = 1000*abs(settled_a + settled_b)/2/gain
let chop_settled_ripple_mv = 1000*abs(settled_a - settled_b)
print chop_offset_sampled_mv chop_settled_ripple_mv

* chopping after calibration for the datasheet, resampled every 0.1 us
set tranplot = $curplot
setplot new
compose time_s start=505u stop=585u step=0.1u
setscale time_s
let error_v = interpolate({$tranplot}.error)
let trim_code = interpolate({$tranplot}.code)
set wr_singlescale wr_vecnames
wrdata chopped.txt error_v trim_code

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
