Sonzero comparator threshold at its own inputs, strobed at 100 kHz, nominal devices

* signoff drops this copy when the configuration lists the comparator
.include netlist/comparator.spice

vsup vdd 0 {vdd}

* inp is the OTA output. The closed gain-100 loop shows 1.2 kOhm at 1 kHz and about 2.1 kOhm
* from 100 kHz to 10 MHz, where the kickback settles (tt, schematic), so 2 kOhm stands for it.
vcm cm 0 0.3
vx drive cm dc 0
rout drive inp 2k
xsampler inp 0 cap_cmim w=36.51u l=36.51u
cw_out inp 0 40f

* inn is the bridge's reference node, two 10 kOhm arms from 0.6 V; its 2 pF is inside the comparator
vbridge top 0 0.6
rref_top top inn 10k
rref_bottom inn 0 10k
cw_ref inn 0 30f

* strobe through a kit buffer as in the product, rising edges at 1 and 11 us
vclk clk_src 0 pulse(0 {vdd} 1u 1n 1n 5u 10u)
xbuf_clk clk clk_src vdd 0 sg13g2_buf_1
cw_clk clk 0 10f

xdut inp inn clk q vdd 0 comparator
xbuf_q cmp q vdd 0 sg13g2_buf_1
cw_q q 0 5f

.save v(vdd) v(clk) v(q) v(inp) v(inn) v(xdut.xa) v(xdut.xb) v(xdut.oa) v(xdut.ob)

.control
* Every search vector lives in the const plot, so each new transient's plot still reaches them.
* Each trial restarts from the operating point, so the first strobe settles the SR latch and the
* second decides with the memory of a decision at the same input. The second one counts.
setplot const
let supply = 0
let range = 0.01
let steps = 11
let strobes = 2
let lo = -range
let hi = range
let mid = 0
let trial = 0
let decision = 0
let difference = 0
let difference_lo = 0
let difference_hi = 0
let unresolved = 0
let strobe_flips = 0
let ends = vector(2)
let strobe_at = vector(2)
let strobe_at[0] = 1u
let strobe_at[1] = 11u
let read_delay = 1u

* trials: the two ends, then the bisection
while trial < steps + 2
  if trial = 0
    let mid = lo
  else
    if trial = 1
      let mid = hi
    else
      let mid = (lo + hi)/2
    end
  end
  alter vx dc = $&mid
  * A 50 ns step gave the threshold of a 2 ns step to 0.1 uV (tt, drawn and schematic), at a
  * fifth of the time; 200 ns moved it by one bisection step.
  tran 50n 12.1u
  let supply = v(vdd)[0]
  let previous = -1
  let strobe = 0
  while strobe < strobes
    let read_at = strobe_at[strobe] + read_delay
    meas tran q_read find v(q) at=$&read_at
    if q_read > 0.1*supply & q_read < 0.9*supply
      let unresolved = unresolved + 1
    end
    let above = q_read gt supply/2
    if previous >= 0 & above ne previous
      let strobe_flips = strobe_flips + 1
    end
    let previous = above
    let strobe = strobe + 1
  end
  let before = strobe_at[strobes - 1] - 10n
  let input_difference = v(inp) - v(inn)
  meas tran input_read find input_difference at=$&before
  let decision = above
  let difference = input_read
  if trial < 2
    let ends[trial] = decision
  end
  if decision
    let hi = mid
    let difference_hi = difference
  else
    let lo = mid
    let difference_lo = difference
  end
  if trial = 1
    let lo = -range
    let hi = range
  end
  let trial = trial + 1
end

if ends[0] ne 0 | ends[1] ne 1
  echo "Error: the ends of the search do not give opposite decisions"
end
if unresolved > 0
  echo "Error: a decision was not at a rail"
end

* the last trial's waveforms, for reading beside the log
write comparator.raw

let threshold_signed_mv = 1000*(difference_lo + difference_hi)/2
let threshold_mv = abs(threshold_signed_mv)
let resolution_uv = 1e6*(difference_hi - difference_lo)
print threshold_mv threshold_signed_mv resolution_uv strobe_flips

* CPU time of the analyses, for the table of CI time
rusage time
.endc
.end
