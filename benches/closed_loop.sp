Sonzero closed-loop gain, noise and PSRR with the bridge, static mid code

* every leaf block; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice
.include netlist/comparator.spice
.include netlist/input_switch.spice
.include netlist/feedback.spice
.include netlist/chop_driver.spice
.include netlist/sonzero.spice

vsup vdd 0 {vdd} ac 0
iref vdd iref 5u

* bridge of the bench, 10 kOhm arms from 0.6 V
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k

* the input is the bridge's open-circuit imbalance, in series with its 5 kOhm
vin sig mid dc 0 ac 1

* mid code 32, signal mode, comparator idle, choppers straight
vcode5 trim5 0 {vdd}
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp 0 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
op
let out_offset_mv = 1000*(v(out) - v(ref))
print out_offset_mv

* gain from the open-circuit imbalance
ac dec 20 10 1meg
let gain = mag(v(out) - v(ref))
meas ac gain_100 find gain at=100
meas ac gain_1k find gain at=1k
let gain_db = 20*log10(gain_100)
print gain_db

* supply to output
alter vin acmag = 0
alter vsup acmag = 1
ac dec 20 10 1meg
let supply_gain = mag(v(out) - v(ref))
meas ac supply_1k find supply_gain at=1k
let psrr_db = 20*log10(ac1.gain_1k/supply_1k)
print psrr_db

* input-referred noise, 1 Hz to 1 kHz, with a summary of each device
alter vsup acmag = 0
alter vin acmag = 1
noise v(out,ref) vin dec 20 1 1k 1
* every device's share, read by benches/noise_shares.py
print all > noise_summary.txt
let noise_uvrms = 1e6*inoise_total
print noise_uvrms

* input-referred noise density for the datasheet, from the spectrum plot just before the totals
setplot previous
set wr_singlescale wr_vecnames
wrdata input_noise.txt inoise_spectrum

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
