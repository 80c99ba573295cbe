Sonzero start-up calibration, whole circuit with cal_ctrl in d_cosim, one mismatch sample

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

* bridge of the bench, balanced until the step at 300 us (1 mV open-circuit)
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
vin sig mid pwl(0 0 300u 0 301u 1m)

* 100 kHz clock with rising edges at 5 us + n 10 us, reset over one of them as in the chopped bench
* cal_en rises 0.5 us after the edge at 15 us, the slow case for the synchroniser
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vrst rst_src 0 pwl(0 0 12u 0 12.005u {vdd})
vcal cal_src 0 pwl(0 0 15.5u 0 15.505u {vdd} 30u {vdd} 30.005u 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rcal cal_src cal_en 1k

* straight mode, chop_en low
xdut vdd 0 iref sig ref out clk rst_n cal_en done sat 0 0 sonzero
xsampler out 0 cap_cmim w=36.51u l=36.51u
cdone done 0 10f
csat sat 0 10f

* A 500 ns step and reltol=1e-3 gave every figure of a 50 ns step and reltol=1e-4 to within 2e-5
* of its value (tt, seed 1, all six blocks extracted) at 46 % of the CPU time: the edges set the
* step, and out is read where it has settled.
.tran 500n 350u

.control
save v(vdd) v(out) v(ref) v(done) v(sat) v(cal_en) v(xdut.cmp) v(xdut.cmp_clk)
+ v(xdut.trim0) v(xdut.trim1) v(xdut.trim2) v(xdut.trim3) v(xdut.trim4) v(xdut.trim5) v(xdut.short)
* KLU, ngspice's other sparse solver, gave the same figures to 5e-5 in 40 % of the time (tt, seed 1)
* ngspice tightens the truncation tolerance sevenfold (trtol 7 to 1) in a circuit with XSPICE
* devices. We keep 7 and take the charge tolerance from 1e-14 to 5e-16 C, which holds the small
* nodes of the comparator's latch at least as tight as before: with trtol 7 alone the latch
* resolved -5.2 mV at its inputs the wrong way at tt, seed 1, and the code ended one step off.
* At 1e-15 C one run at sf, 1.08 V, 70 C stopped with "timestep too small" in a strobe.
option reltol=1e-3 klu chgtol=5e-16
set xtrtol=7
run
let supply = v(vdd)[0]
let half = supply/2
let error = v(out) - v(ref)
let code = (v(xdut.trim0) + 2*v(xdut.trim1) + 4*v(xdut.trim2) + 8*v(xdut.trim3) + 16*v(xdut.trim4) + 32*v(xdut.trim5))/supply

* code and offset at the reset code, read just before short rises at 45 us (the third clock edge
* after cal_en), when out has settled from the reset code for about 40 us
meas tran code_before find code at=44u
meas tran error_before find error at=44u
meas tran short_before find v(xdut.short) at=44u
if short_before > half
  echo "Error: short rose before the offset at the reset code was read"
end

* timing
meas tran enable_at when v(cal_en)=$&half rise=1
meas tran done_at when v(done)=$&half rise=1
let cal_time_us = 1e6*(done_at - enable_at)
if done_at > 290u
  echo "Error: done came after the code and offset are read"
end

* the comparator must be at a rail whenever the logic samples it
let unresolved = 0
let strobe = 1
while strobe <= 6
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

* after the search, then the gain to a 1 mV bridge step in the same run
meas tran code_after find code at=290u
meas tran sat_after find v(sat) at=290u
meas tran error_after find error at=290u
meas tran error_step find error at=348u
let gain = (error_step - error_after)/1m
let step_gain_db = 20*log10(gain)
let offset_before_mv = 1000*abs(error_before)/gain
let offset_mv = 1000*abs(error_after)/gain
print code_before code_after sat_after unresolved cal_time_us step_gain_db offset_before_mv offset_mv

* transient for the datasheet, resampled every 1 us to keep the file small
let done_v = v(done)
let short_v = v(xdut.short)
set tranplot = $curplot
setplot new
compose time_s start=0 stop=350u step=1u
setscale time_s
let error_v = interpolate({$tranplot}.error)
let trim_code = interpolate({$tranplot}.code)
let done_v = interpolate({$tranplot}.done_v)
let short_v = interpolate({$tranplot}.short_v)
set wr_singlescale wr_vecnames
wrdata calibration.txt error_v trim_code done_v short_v

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
