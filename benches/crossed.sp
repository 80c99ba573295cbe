Sonzero closed-loop gain with the choppers held crossed, static mid code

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

* the input is the bridge's open-circuit imbalance, in series with its 5 kOhm, a 1 mV step at 40 us
vin sig mid pwl(0 0 40u 0 40.01u 1m)

* mid code 32, signal mode, comparator idle, choppers crossed from 10 us
vcode5 trim5 0 {vdd}
vchop chop 0 pwl(0 0 10u 0 10.01u {vdd})
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp chop 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

* A transient from the straight operating point: with chop held high ngspice found no operating
* point of the chop driver's kit cells at slow_cold. 30 us after the step is twelve time constants of
* the closed loop.
.tran 500n 70u

.control
save v(out) v(ref)
* KLU: the default solver needed true gmin and then source stepping for the straight operating point
* at fast_cold, 101 s against 3 s, with the gain the same to 0.002 dB
option reltol=1e-3 klu
run
let error = v(out) - v(ref)
meas tran crossed_before find error at=39u
meas tran crossed_after find error at=70u
let gain_crossed_db = 20*log10(abs(crossed_after - crossed_before)/1m)
print gain_crossed_db

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
