Flicker of one input-pair device, sg13_lv_pmos 360/2 um at 4 uA

* The tail's half current from the supply, as in the core, with the source held at AC ground by
* 1 F (0.16 Ohm at 1 Hz against 1/gm near 10 kOhm), so the drain current carries the device's
* own noise. Gate at the bridge's 0.3 V common mode, drain at 0.3 V as at node A.
vsup vdd 0 {vdd}
itail vdd s 4u
chold s 0 1
vdrain d 0 0.3
vgate g 0 0.3 ac 1
xm d g s s sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
hsense sense 0 vdrain 1
rsense sense 0 1g

.control
op
let drain_ua = 1e6*i(vdrain)
let source_v = v(s)
print drain_ua source_v
if abs(drain_ua - 4) > 0.01
  echo "Error: the device does not carry the tail's half current"
end

noise v(sense) vgate dec 10 1 1k
setplot noise1
let density_1hz = inoise_spectrum[0]^2
let area_um2 = 720
let kf_v2um2 = density_1hz*area_um2
print kf_v2um2
setplot noise2
let integrated_uvrms = 1e6*inoise_total
print integrated_uvrms

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
