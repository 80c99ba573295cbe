"""Block simulations that give the model its parameters, at the corner of signoff's header.

Each function writes one deck into the run's folder, runs it and returns numbers. Decks name
the blocks of $SIGNOFF_NETLIST (the drawn OTA core as extracted, the other blocks as
schematics, the kit's sg13g2_buf_1) and take models, temperature and vdd from the header. The
offset decks take a header with the kit's mismatch sections and a seed of their own.
"""
from pathlib import Path

import numpy as np

from . import spice

BRIDGE_CM = 0.3  # the bridge's nodes sit at half of its 0.6 V
NOISE_POINTS = "dec 20 1 10k"  # the OTA's fit range, a decade beyond the band
NOISE_ROWS = 81


class Setup:
    """The run's folder, header, netlist and corner."""

    def __init__(self, folder, header_path, netlist_path, temp_c):
        self.folder = Path(folder)
        self.header_path = Path(header_path)
        self.header = self.header_path.read_text()
        self.netlist = Path(netlist_path)
        self.vdd = spice.header_parameter(self.header, "vdd")
        self.temp_c = temp_c

    def preamble(self, title, seed=None):
        """Title, models (with mismatch and its seed when seed is given) and the cells."""
        if seed is None:
            header = self.header_path
        else:
            header = self.folder / f"header_seed{seed}.spice"
            header.write_text(spice.mismatch_header(self.header, seed))
        return f"{title}\n.include {header}\n.include {self.netlist}\n"


CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def ota_noise(setup):
    """OTA core with bias and the trim DAC at mid code 32 in unity feedback from an ideal 0.3 V.

    Returns the first-stage node voltages (for the DAC decks) and the OTA's input-referred
    noise density from 1 Hz to 10 kHz."""
    deck = setup.preamble("Sonzero model: OTA input-referred noise, unity feedback, mid code") + f"""
vsup vdd 0 {{vdd}}
iref vdd iref 5u
xbias iref vbp vdd 0 0 bias
vb5 b5 0 {{vdd}}
xdac vbp 0 0 0 0 0 b5 0 trim_a trim_b vdd 0 0 trim_dac
vcm inp 0 dc {BRIDGE_CM} ac 1
xota inp out out vbp trim_a trim_b vdd 0 vdd 0 ota_core
xsampler out 0 cap_cmim w=36.51u l=36.51u
{CONTROL}op
let node_trim_a = v(trim_a)
let node_trim_b = v(trim_b)
let node_out = v(out)
let node_vbp = v(vbp)
print node_vbp
print node_trim_a
print node_trim_b
print node_out
noise v(out) vcm {NOISE_POINTS}
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
"""
    values = spice.run_deck(setup.folder, "ota_noise", deck,
                            ["node_trim_a", "node_trim_b", "node_out", "node_vbp"])
    table = spice.read_table(setup.folder / "ota_noise.txt", ["frequency", "inoise_spectrum"],
                             rows=NOISE_ROWS)
    return values, table["frequency"], table["inoise_spectrum"] ** 2


# Codes of the DAC deck: all groups to trim_b, each group alone to trim_a, all to trim_a, and
# the reset code with the search cell on.
DAC_CASES = [("c0", 0, 0)] + [(f"g{bit}", 1 << bit, 0) for bit in range(6)] + \
            [("c63", 63, 0), ("search", 32, 1)]


def dac(setup, vbp, trim_a, trim_b, seed=None):
    """Trim DAC from the nominal vbp, outputs held at the OTA's first-stage voltages.

    vbp comes from an ideal source: a change of the bias moves the unit current and the
    pair's gm1 together, so only the DAC's own devices may set its spread here.

    Returns the six group currents I_k (A), the search cell's current, and the sum of the
    groups read at code 63, for a linearity check."""
    lines = [setup.preamble("Sonzero model: trim DAC group currents", seed), f"""
vsup vdd 0 {{vdd}}
vvbp vbp 0 {vbp:.10g}
""" + "".join(f"vb{bit} b{bit} 0 0\n" for bit in range(6)) + f"""vshort short 0 0
xdac vbp b0 b1 b2 b3 b4 b5 short ta tb vdd 0 0 trim_dac
va ta 0 {trim_a:.10g}
vb tb 0 {trim_b:.10g}
{CONTROL}"""]
    names = []
    for name, code, short in DAC_CASES:
        for bit in range(6):
            lines.append(f"alter vb{bit} dc = {setup.vdd * ((code >> bit) & 1):g}\n")
        lines.append(f"alter vshort dc = {setup.vdd * short:g}\n")
        lines.append(f"op\nlet ia_{name} = i(va)\nlet ib_{name} = i(vb)\n"
                     f"print ia_{name}\nprint ib_{name}\n")
        names += [f"ia_{name}", f"ib_{name}"]
    lines.append(".endc\n.end\n")
    label = "dac" if seed is None else f"dac_seed{seed}"
    v = spice.run_deck(setup.folder, label, "".join(lines), names)
    groups = np.array([v[f"ia_g{bit}"] - v["ia_c0"] for bit in range(6)])
    if np.any(groups <= 0):
        raise spice.SimulationError(f"{label}: a DAC group steers no current to trim_a: {groups}")
    # the search cell adds its unit to trim_b at code 32
    search = v["ib_search"] - v["ib_g5"]
    return {"group": groups, "search": search, "full": v["ia_c63"] - v["ia_c0"]}


def ota_offset(setup, unit_total, seed=None, slope=False):
    """OTA core with bias in unity feedback, ideal equal trim currents (the DAC's total, split).

    Returns the input-referred offset at zero differential trim current (V) and, with slope,
    the input-referred volts per ampere of differential current into trim_a."""
    half = unit_total / 2
    delta = unit_total / 6.3  # ten units each way
    deck = setup.preamble("Sonzero model: OTA offset at zero differential trim current", seed) + f"""
vsup vdd 0 {{vdd}}
iref vdd iref 5u
xbias iref vbp vdd 0 0 bias
ita vdd trim_a dc {half:.10g}
itb vdd trim_b dc {half:.10g}
vcm cm 0 {BRIDGE_CM}
rsrc cm inp 5k
xota inp out out vbp trim_a trim_b vdd 0 vdd 0 ota_core
xsampler out 0 cap_cmim w=36.51u l=36.51u
{CONTROL}op
let ota_offset = v(out) - {BRIDGE_CM}
print ota_offset
"""
    names = ["ota_offset"]
    if slope:
        for name, sign in (("up", 1), ("down", -1)):
            deck += (f"alter ita dc = {half + sign * delta:.10g}\n"
                     f"alter itb dc = {half - sign * delta:.10g}\n"
                     f"op\nlet offset_{name} = v(out) - {BRIDGE_CM}\nprint offset_{name}\n")
            names.append(f"offset_{name}")
    deck += ".endc\n.end\n"
    label = "ota_offset" if seed is None else f"ota_offset_seed{seed}"
    v = spice.run_deck(setup.folder, label, deck, names)
    result = {"offset": v["ota_offset"]}
    if slope:
        # differential current 2 delta each way
        result["r"] = (v["offset_up"] - v["offset_down"]) / (4 * delta)
    return result


THRESHOLD_RANGE = 0.0256  # V either side of zero
THRESHOLD_STEPS = 10       # resolution 2 x 25.6 mV / 2^10 = 50 uV


def comparator_threshold(setup, seed=None):
    """Threshold of inp - inn at which the comparator's decision turns, by bisection.

    A StrongARM has no useful operating point, so each trial is a transient: reset (clk low),
    then a rising clk edge through a kit buffer, and q read 18 ns later (68 ns for a trial
    that has not resolved by then). inp is the OTA's
    output as the comparator sees it in a decision, the 2 pF sampler behind a high
    resistance; inn is the bridge's reference node, 5 kOhm. The decision must be at a rail."""
    vdd = setup.vdd
    deck = setup.preamble("Sonzero model: comparator threshold search", seed) + f"""
vsup vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 2n 100p 100p 80n 160n)
xbuf_clk clk clk_src vdd 0 sg13g2_buf_1
vcm cm 0 {BRIDGE_CM}
vx drive cm dc 0
rout drive inp 100k
csampler inp 0 2.04p
vtop top 0 0.6
rref_top top ref 10k
rref_bottom ref 0 10k
cref ref 0 30f
xcmp inp ref clk q vdd 0 comparator
xbuf_q cmp q vdd 0 sg13g2_buf_1
{CONTROL}* every loop vector lives in the const plot, made before the first transient, so that each
* later transient's plot reaches the same vectors
setplot const
let supply = {vdd:g}
let lo = -{THRESHOLD_RANGE}
let hi = {THRESHOLD_RANGE}
let mid = 0
let qend = 0
let ends = vector(2)
let side = 0
let step = 0
let unresolved = 0
while side < 2
  if side = 0
    alter vx dc = -{THRESHOLD_RANGE}
  else
    alter vx dc = {THRESHOLD_RANGE}
  end
  tran 50p 20n
  let qend = v(q)[length(v(q)) - 1]
  let ends[side] = qend
  let side = side + 1
end
if ends[0] > 0.1*supply | ends[1] < 0.9*supply
  echo "Error: the comparator threshold lies outside the search range"
end
while step < {THRESHOLD_STEPS}
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran 50p 20n
  let qend = v(q)[length(v(q)) - 1]
  * a trial close to the threshold regenerates slowly: give it 50 ns more before calling it
  * unresolved (the product's strobe lasts 10 us)
  if qend > 0.1*supply & qend < 0.9*supply
    tran 50p 70n
    let qend = v(q)[length(v(q)) - 1]
  end
  if qend > 0.1*supply & qend < 0.9*supply
    let unresolved = unresolved + 1
  end
  if qend > supply/2
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
if unresolved > 0
  echo "Error: the comparator was unresolved in a trial"
end
let cmp_threshold = (lo + hi)/2
print cmp_threshold
.endc
.end
"""
    label = "comparator" if seed is None else f"comparator_seed{seed}"
    return spice.run_deck(setup.folder, label, deck, ["cmp_threshold"])["cmp_threshold"]


PASSIVE_RUNS = [  # name, output, input source
    ("rf", "v(a,m)", "vm"),
    ("rg", "v(p,n)", "vn"),
    ("sig", "v(mid)", "vbridge"),
    ("ref", "v(ref)", "vbridge"),
    ("switch", "v(sinp)", "vsw_sig"),
]


def passives(setup):
    """Resistances and open-circuit noise densities of Rf, Rg, the bridge's nodes and the switch.

    Each is probed alone at the bridge's 0.3 V, with a small test current for its resistance
    and a .noise run for its density, the mean over 1 Hz to 1 kHz."""
    lines = [setup.preamble("Sonzero model: resistances and thermal noise of the passive path"),
             f"""
vsup vdd 0 {{vdd}}
* Rf alone: Rg's two ends on one node
vm m 0 dc {BRIDGE_CM} ac 1
xrf_only a m m 0 feedback
ifa m a dc 1n
* Rg alone: Rf's two ends on one node
vn n 0 dc {BRIDGE_CM} ac 1
xrg_only p p n 0 feedback
ifb n p dc 100n
* the bench's bridge, 10 kOhm arms from 0.6 V
vbridge top 0 dc 0.6 ac 1
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
isig 0 mid dc 1u
iref 0 ref dc 1u
* input switch in signal mode, inp on sig
vsw_sig ssig 0 dc {BRIDGE_CM} ac 1
vsw_ref sref 0 {BRIDGE_CM}
xsw ssig sref 0 sinp vdd 0 input_switch
isw 0 sinp dc 100n
{CONTROL}op
let res_rf = (v(a) - v(m))/1n
let res_rg = (v(p) - v(n))/100n
let res_sig = (v(mid) - 0.3)/1u
let res_ref = (v(ref) - 0.3)/1u
let res_switch = (v(sinp) - v(ssig))/100n
print res_rf
print res_rg
print res_sig
print res_ref
print res_switch
* the densities without the test currents, as in the amplifier, where no DC current flows
alter ifa dc = 0
alter ifb dc = 0
alter isig dc = 0
alter iref dc = 0
alter isw dc = 0
"""]
    for index, (name, output, source) in enumerate(PASSIVE_RUNS):
        lines.append(f"noise {output} {source} dec 10 1 1k\nsetplot noise{2 * index + 1}\n"
                     f"wrdata noise_{name}.txt onoise_spectrum\n")
    lines.append(".endc\n.end\n")
    names = [f"res_{name}" for name, _, _ in PASSIVE_RUNS]
    values = spice.run_deck(setup.folder, "passives", "".join(lines), names)
    result = {}
    for name, _, _ in PASSIVE_RUNS:
        table = spice.read_table(setup.folder / f"noise_{name}.txt",
                                 ["frequency", "onoise_spectrum"], rows=31)
        density = table["onoise_spectrum"] ** 2
        result[name] = {"resistance": values[f"res_{name}"], "density": float(np.mean(density))}
    return result


def closed_loop_noise(setup, top_level, chop_driver):
    """Transistor .noise of the closed loop with the bridge, as benches/closed_loop.sp runs it.

    Whole analog path at mid code in signal mode, input the bridge's open-circuit imbalance,
    1 Hz to 1 kHz at 20 points a decade. Returns the rms in V and the input-referred density."""
    analog = spice.subcircuit(Path(top_level).read_text(), "sonzero_analog") + \
        spice.subcircuit(Path(chop_driver).read_text(), "chop_driver")
    deck = setup.preamble("Sonzero model: transistor .noise of the closed loop with the bridge") + \
        analog + f"""
vsup vdd 0 {{vdd}} ac 0
iref vdd iref 5u
vbridge top 0 0.6
rsig_top top mid 10k
rsig_bottom mid 0 10k
rref_top top ref 10k
rref_bottom ref 0 10k
vin sig mid dc 0 ac 1
vcode5 trim5 0 {{vdd}}
xdut vdd 0 iref sig ref out 0 0 0 0 0 trim5 0 0 cmp 0 0 sonzero_analog
xsampler out 0 cap_cmim w=36.51u l=36.51u
{CONTROL}op
let closed_offset = v(out) - v(ref)
print closed_offset
noise v(out,ref) vin dec 20 1 1k 1
setplot noise1
wrdata closed_loop_noise.txt inoise_spectrum
setplot noise2
let closed_noise = inoise_total
print closed_noise
.endc
.end
"""
    values = spice.run_deck(setup.folder, "closed_loop", deck, ["closed_offset", "closed_noise"])
    table = spice.read_table(setup.folder / "closed_loop_noise.txt",
                             ["frequency", "inoise_spectrum"], rows=61)
    return values["closed_noise"], table["frequency"], table["inoise_spectrum"] ** 2
