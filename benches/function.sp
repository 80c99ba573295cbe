Sonzero main function, supply ramp, calibration, then a 1 kHz bridge signal

* every leaf block; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice
.include netlist/comparator.spice
.include netlist/input_switch.spice
.include netlist/feedback.spice
.include netlist/chop_driver.spice
.include netlist/sonzero.spice

* 20 us supply ramp, the reference current follows it
vsup vdd 0 pwl(0 0 20u {vdd})
iref vdd iref 5u

* bridge of the bench with a 50 uV, 1 kHz open-circuit signal from 400 us
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
vin sig mid sin(0 50u 1k 400u)

* clock, reset released after the supply, calibration requested at 60.5 us
vclk clk_src 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
vrst rst_src 0 pwl(0 0 42u 0 42.005u {vdd})
vcal cal_src 0 pwl(0 0 60.5u 0 60.505u {vdd} 75u {vdd} 75.005u 0)
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rcal cal_src cal_en 1k

* straight mode, chop_en low
xdut vdd 0 iref sig ref out clk rst_n cal_en done sat 0 0 sonzero
xsampler out 0 cap_cmim w=36.51u l=36.51u
cdone done 0 10f
csat sat 0 10f

* A 500 ns step and reltol=1e-3 gave the gain (to 1e-4 dB), supply current and calibration time of
* a 100 ns step and reltol=1e-4 (tt, all six blocks extracted) at half the CPU time; the 1 kHz
* signal still has 2000 points a period.
.tran 500n 1.5m

.control
save v(vdd) v(out) v(ref) v(done) vsup#branch
* solver and tolerances as in the calibration bench
option reltol=1e-3 klu chgtol=5e-16
set xtrtol=7
run
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran done_at when v(done)=supply/2 rise=1

* supply current after calibration, before the signal
meas tran supply_avg avg i(vsup) from=340u to=390u
let supply_ua = 1e6*abs(supply_avg)

* gain from the lock-in amplitude over the last full period
let error = v(out) - v(ref)
let in_phase = error*sin(2*pi*1k*(time - 400u))
let quadrature = error*cos(2*pi*1k*(time - 400u))
meas tran in_phase_sum integ in_phase from=0.5m to=1.5m
meas tran quadrature_sum integ quadrature from=0.5m to=1.5m
let amplitude = 2*sqrt(in_phase_sum^2 + quadrature_sum^2)/1m
let gain_db = 20*log10(amplitude/50u)
let done_us = 1e6*done_at
print done_us supply_ua gain_db

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
