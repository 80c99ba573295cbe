Sonzero chopped-mode noise estimate, closed loop with the bridge, choppers straight, static mid code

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
vin sig mid dc 0 ac 1

* mid code 32, signal mode, comparator idle, choppers straight
vcode5 trim5 0 {vdd}
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp 0 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
* Each device's noise over the signal band and over a 1 kHz window at the chopping frequency,
* summed by benches/noise_shares.py: in chopped mode the pair, the loads, their degeneration and
* the trim DAC keep their density at 50 kHz down to the band, and every other device its own.
noise v(out,ref) vin dec 20 1 1k 1
print all > noise_summary.txt
noise v(out,ref) vin lin 21 49.5k 50.5k 1
print all > noise_summary_chop.txt
noise v(out,ref) vin dec 20 0.5 100 1
print all > noise_summary_eeg.txt

* each device's density at four points of the band, from a 20 % wide window around each, for the
* datasheet's plot of the estimate
foreach centre 1 10 100 1000
  let low = 0.9*$centre
  let high = 1.1*$centre
  noise v(out,ref) vin lin 3 $&low $&high 1
  print all > noise_density_$centre
end

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
