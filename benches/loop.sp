Sonzero OTA loop gain in unity feedback, unbroken double-injection probe
* every block the loop needs; signoff drops the copy of each block that a configuration lists
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice

vsup vdd 0 {vdd}
iref vdd iref 5u
xbias iref vbp vdd 0 0 bias

* trim DAC at mid code loads the first stage as in the product
xdac vbp 0 0 0 0 0 vdd 0 trim_a trim_b vdd 0 0 trim_dac

* 0.3 V common mode behind the bridge's 5 kOhm
vcm cm 0 0.3
rsrc cm inp 5k
xota inp inn out vbp trim_a trim_b straight crossed vdd 0 ota_core

* choppers held straight; the crossed phase follows in the control block
vstraight straight 0 {vdd}
vcrossed crossed 0 0

* probe: series voltage source out -> inn and shunt current source at out
vprobe inn out dc 0 ac 0
iprobe 0 out dc 0 ac 0

* 2 pF sampler
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
op
* Op-point notes from node voltages only: in an extracted core the devices are renumbered
* finger by finger, so @m...[gm] probes reach only the schematic (signoff sim --schematic).
let out_v = v(out)
let tail_headroom_v = v(vdd) - v(xota.cs)
let load_degeneration_v = v(xota.sy)
let xm6_vds_v = v(xota.n6)
let xm11_vgs_v = v(xota.gz) - v(xota.r10)
let xmz_vgs_v = v(xota.gz) - v(xota.x)
let replica_headroom_v = v(vdd) - v(xota.gz)
print out_v tail_headroom_v load_degeneration_v xm6_vds_v xm11_vgs_v xmz_vgs_v replica_headroom_v
let mirror_imbalance_mv = 1000*(v(xota.x) - v(xota.a))
let offset_straight = v(out) - v(cm)
print mirror_imbalance_mv
set straight_op = $curplot
let supply = v(vdd)
set supply_value = $&supply

* voltage injection
alter vprobe acmag = 1
ac dec 40 10 1g
let tv = -v(out)/v(inn)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ib = -i(vprobe)
let ti = (1 - ib)/ib
let tv2 = ac1.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf when loop_db=0
meas ac phase_at_ugf find loop_deg at=ugf
meas ac dc_gain_db find loop_db at=10
meas ac phase_crossing when loop_deg=-180
meas ac loop_at_crossing find loop_db at=phase_crossing
let phase_margin_deg = 180 + phase_at_ugf
let unity_gain_mhz = ugf/1e6
let gain_margin_db = -loop_at_crossing
let phase_crossing_mhz = phase_crossing/1e6
print phase_margin_deg unity_gain_mhz gain_margin_db phase_crossing_mhz

* loop gain for the datasheet
set wr_singlescale wr_vecnames
wrdata loop_gain.txt loop_db loop_deg

* Crossed phase. The chopped offsets change sign and the term that the mirror imbalance drives
* through the output conductances does not, so the mean of the two offsets is what chopping leaves.
alter vstraight dc = 0
alter vcrossed dc = $supply_value
op
let offset_crossed = v(out) - v(cm)
let offset_straight = {$straight_op}.offset_straight
let sys_offset_mv = 1000*(offset_straight + offset_crossed)/2
let chopped_offset_mv = 1000*(offset_straight - offset_crossed)/2
print sys_offset_mv chopped_offset_mv

alter iprobe acmag = 0
alter vprobe acmag = 1
ac dec 40 10 1g
let tv = -v(out)/v(inn)
set crossed_voltage = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 1g
let ib = -i(vprobe)
let ti = (1 - ib)/ib
let tv2 = {$crossed_voltage}.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_crossed when loop_db=0
meas ac phase_crossed find loop_deg at=ugf_crossed
let pm_crossed_deg = 180 + phase_crossed
let ugb_crossed_mhz = ugf_crossed/1e6
print pm_crossed_deg ugb_crossed_mhz

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
