Sonzero bias currents at the loop bench's operating point
* The device probes reach only a core that stays schematic, so this bench runs in
* signoff/bias.toml, where the bias block alone is extracted.
.include netlist/ota_core.spice
.include netlist/bias.spice
.include netlist/trim_dac.spice

vsup vdd 0 {vdd}
iref vdd iref 5u
xbias iref vbp vdd 0 0 bias
xdac vbp 0 0 0 0 0 vdd 0 trim_a trim_b vdd 0 0 trim_dac

* unity feedback at 0.3 V behind the bridge's 5 kOhm, 2 pF sampler
vcm cm 0 0.3
rsrc cm inp 5k
* choppers held straight
xota inp out out vbp trim_a trim_b vdd 0 vdd 0 ota_core
xsampler out 0 cap_cmim w=36.51u l=36.51u

.control
op
let tail_ua = 1e6*abs(@n.xota.xm5.nsg13_lv_pmos[ids])
let second_stage_ua = 1e6*abs(@n.xota.xm7.nsg13_lv_pmos[ids])
let replica_ua = 1e6*abs(@n.xota.xm12.nsg13_lv_pmos[ids])
let vbp_v = v(vbp)
let iref_v = v(iref)
let cascode_vds_v = v(vbp) - v(xbias.nout)
print tail_ua second_stage_ua replica_ua vbp_v iref_v cascode_vds_v

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
