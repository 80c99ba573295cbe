Flicker of one input-pair device, sg13_lv_pmos 360/2 um at 4 uA

vsource s 0 0.8
vdrain d 0 0.3
vgate g 0 0.5 ac 1
xm d g s s sg13_lv_pmos w=360u l=2u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
hsense sense 0 vdrain 1
rsense sense 0 1g

.control
* gate voltage for 4 uA
dc vgate 0.2 0.8 0.001
meas dc gate_at when i(vdrain)=4e-6
alter vgate dc = $&gate_at

noise v(sense) vgate dec 10 1 1k
setplot noise1
let density_1hz = inoise_spectrum[0]^2
let area_um2 = 720
let kf_v2um2 = density_1hz*area_um2
print kf_v2um2
setplot noise2
let integrated_uvrms = 1e6*inoise_total
print integrated_uvrms
.endc
.end
