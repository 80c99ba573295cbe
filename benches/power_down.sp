Sonzero power-down and wake-up of the analog path, code 59 held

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

* 5 uA reference through a PMOS mirror on a supply of its own, so that iref can rise when the
* switch opens and the reference's own current is not counted as the macro's
vrsup rsup 0 {vdd}
iset rset 0 5u
xref_diode rset rset rsup rsup sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xref_out iref rset rsup rsup sg13_lv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bridge of the bench, 10 kOhm arms from 0.6 V, balanced
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
vin sig mid dc 0

* Code 59 (111011) near the top of the range, where an error of the unit current shows most.
* short and chop low as the logic holds them, and pd falls at 10 us. cmp_clk strobes once at
* 0.5 us and then stays low. An operating point can leave the comparator's SR latch at its balanced
* point, where the latch and the buffer after it drew 4.7 uA (slow_cold), and the strobe resolves
* it as the last decision before power-down would.
vb0 trim0 0 {vdd}
vb1 trim1 0 {vdd}
vb2 trim2 0 0
vb3 trim3 0 {vdd}
vb4 trim4 0 {vdd}
vb5 trim5 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
vstrobe cmp_clk 0 pwl(0 0 0.5u 0 0.51u {vdd} 1u {vdd} 1.01u 0)
xdut vdd 0 iref sig ref out trim0 trim1 trim2 trim3 trim4 trim5 0 cmp_clk cmp 0 pd sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
* With pd high most nodes are held only by leakage of a few fA at slow_cold, and 100 iterations in
* each gmin step were not enough there: both operating points fell back to a transient one.
* KLU and a 0.5 us step limit took the run at tt from 40 to 11 s, and moved the standby current by
* 0.4 % and the wake time by 0.03 us.
option itl1=500 klu
save v(vdd) v(out) v(ref) v(pd) v(xdut.xdac.vbt) i(vsup)
tran 500n 150u
let supply = v(vdd)[0]
let half = supply/2
let error = v(out) - v(ref)
let vbt = v(xdut.xdac.vbt)
let supply_ua = -1e6*i(vsup)
set tranplot = $curplot

* standby current over two stretches after the first 2 us, which must agree
let pd_early = -1e9
let pd_late = -1e9
meas tran pd_early avg supply_ua from=2u to=6u
meas tran pd_late avg supply_ua from=6u to=10u
if pd_early < -1e8 | pd_late < -1e8
  echo "Error: the standby current was not measured"
end
let pd_current = abs(pd_early + pd_late)/2
let pd_drift_ua = pd_late - pd_early
if abs(pd_drift_ua) > 0.2*pd_current + 1e-3
  echo "Error: the standby current had not settled before pd fell"
end

* wake-up, from pd falling to the last time out - ref leaves its final value by 5 mV
let pd_fall = -1
let settled_at = -1
meas tran pd_fall when v(pd)=$&half fall=1
let final = error[length(error) - 1]
let departure = abs(error - final)
meas tran settled_at when departure=5m cross=last
if pd_fall < 0 | settled_at < pd_fall
  echo "Error: pd's edge or the wake-up's last departure by 5 mV was not found"
end
let wake_time = 1e6*(settled_at - pd_fall)

* notes: drift over the last 20 us, final levels and the current awake
let late_error = -1e9
meas tran late_error find error at=130u
if late_error < -1e8
  echo "Error: out - ref was not read at 130 us"
end
let late_drift_mv = 1000*(final - late_error)
let final_mv = 1000*final
let vbt_final = vbt[length(vbt) - 1]
let awake_ua = supply_ua[length(supply_ua) - 1]
print pd_current pd_drift_ua wake_time late_drift_mv final_mv awake_ua

* waveform for the datasheet, resampled every 0.5 us
setplot new
compose time_s start=0 stop=150u step=0.5u
setscale time_s
let error_v = interpolate({$tranplot}.error)
let vbt_v = interpolate({$tranplot}.vbt)
let supply_ua = interpolate({$tranplot}.supply_ua)
set wr_singlescale wr_vecnames
wrdata power_down.txt error_v vbt_v supply_ua

* operating point with pd low at the same code
alter @vpd[pwl] = [ 0 0 1 0 ]
op
let wake_shift = 1000*abs({$tranplot}.final - (v(out) - v(ref)))/100
let vbt_error_mv = 1000*({$tranplot}.vbt_final - v(xdut.xdac.vbt))
print wake_shift vbt_error_mv

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
