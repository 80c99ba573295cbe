Sonzero input-pair flicker in a transient, closed loop with the balanced bridge, static mid code

* every leaf block, with ideal chopper phases; benches/flicker_pwl.py puts its core copy with the
* flicker sources in place of the core
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice
.include netlist/comparator.spice
.include netlist/input_switch.spice
.include netlist/feedback.spice
.include benches/chop_phases.spice
.include netlist/sonzero.spice

vsup vdd 0 {vdd}
iref vdd iref 5u

* bridge of the bench, 10 kOhm arms from 0.6 V
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k

* balanced, with a small tone for the run's own gain
vin sig mid sin(0 {tone_amplitude} {tone_frequency})

* mid code 32, signal mode, comparator idle
vcode5 trim5 0 {vdd}
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp chop 0 sonzero_analog

* the phases come from benches/chop_phases.spice, chop is only tied
vchop chop 0 0
xsampler out 0 cap_cmim w=36.51u l=36.51u

* at most one sample of the flicker sources per step, so that their 1 us corners are kept
.tran {step} {duration} 0 {step}

.control
save v(out) v(ref) v(sig) v(mid)
run
let error = v(out) - v(ref)
let input = v(sig) - v(mid)
set wr_singlescale wr_vecnames
wrdata flicker_out.txt error input
rusage trantime tranpoints traniter
.endc
.end
