"""Parameters of the real-number oscillator model at one corner, from block benches on transistors."""

import math
import re
import sys
from pathlib import Path

import measure
import oscsim
import post
import trim_map

# Longest settled period of the reset code in the 10 kHz range: 125.7 us at ss_cold and a
# tenth more for the corner crossings, which reach about 136 us. Other codes scale it by Cd.
SLOWEST_PERIOD = 138e-6
PERIOD_CODE = 32
# Each held code of the half-period run gets one segment: the rest of the cycle in which the
# code was set, at most one period of the slower of the two codes, then one whole measured
# cycle and a tenth of a period in hand. The first segment also holds the time to ready and
# the unsettled first cycle after it. The 1 kHz range scales the periods by ten.
SEGMENT_MARGIN = 0.1
# ready rises 14 to 23 us after start in either range, so this allowance is not scaled
READY_TIME = 30e-6
FIT_CODES = (8, 56)
NOISE_CODE = 32
FALSE_SOLUTION_MARGIN = 0.2
# crossings this close after a phase edge are switching steps, not the node reaching its threshold
SWITCH_GUARD = 1e-6

BRANCHES = ("fall", "rise")
PROBE = {"fall": "nf", "rise": "nr"}
# phases that make one branch active, as (pf, pfb, pr, prb) levels in units of vdd
ACTIVE = {"fall": (1, 0, 0, 1), "rise": (0, 1, 1, 0)}


def time_scale(env):
    return oscsim.target_period(env) / oscsim.TARGET_PERIOD


def expected_period(table, code, range_1k=0):
    """Longest settled period of one code, in the time of the 10 kHz range."""
    def cd(bank):
        return trim_map.cd_ff(bank, "nom", "fall", range_1k)

    return SLOWEST_PERIOD * cd(table[code]) / cd(table[PERIOD_CODE])


def segments(codes, table, range_1k=0, scale=1.0):
    """(start, end) of the segment of each code in the half-period run."""
    periods = [expected_period(table, code, range_1k) * scale for code in codes]
    lengths = [max(before, period) + (1 + SEGMENT_MARGIN) * period
               for before, period in zip(periods[:1] + periods, periods)]
    lengths[0] += READY_TIME

    # round up to whole microseconds, tens in the 1 kHz range
    step = 1e-6 * scale
    bounds = []
    steps = 0
    for length in lengths:
        end = steps + math.ceil(length / step)
        bounds.append((round(steps * step, 9), round(end * step, 9)))
        steps = end
    return bounds


def first_crossing(times, values, start, end):
    """Time of the first sign change of values strictly between start and end."""
    for i in range(1, len(times)):
        t0, t1 = times[i - 1], times[i]
        if t1 <= start or t0 >= end:
            continue
        v0, v1 = values[i - 1], values[i]
        if v0 != v1 and (v0 > 0) != (v1 > 0):
            crossing = t0 + (0 - v0) / (v1 - v0) * (t1 - t0)
            if start < crossing < end:
                return crossing
    raise measure.MeasureError(f"no input crossing between {start} and {end}")


def split_cycle(fall_starts, rise_starts, difference, window, guard=SWITCH_GUARD):
    """Splits the last whole cycle inside window at the comparator's input crossings.

    A cycle runs from the falling branch's phase edge, through the rising branch's, to the
    next falling one. Each half splits into its RC part (phase edge to input crossing) and
    its loop delay (input crossing to the next phase edge). The inputs are disconnected in
    the gap between phases and can cross again there, so the first crossing of each half
    is the comparator's. Returns two dicts by branch.
    """
    start, end = window
    cycles = []
    for first, second in zip(fall_starts, fall_starts[1:]):
        middle = [r for r in rise_starts if first < r < second]
        if first >= start and second <= end and len(middle) == 1:
            cycles.append((first, middle[0], second))
    if not cycles:
        raise measure.MeasureError(f"no whole cycle between {start * 1e6:.1f} and {end * 1e6:.1f} us")
    first, middle, second = cycles[-1]
    times, values = difference
    fall_cross = first_crossing(times, values, first + guard, middle)
    rise_cross = first_crossing(times, values, middle + guard, second)
    rc = {"fall": fall_cross - first, "rise": rise_cross - middle}
    delay = {"fall": middle - fall_cross, "rise": second - rise_cross}
    return rc, delay


def split_codes(codes, windows, falls, rises, difference, ready, guard=SWITCH_GUARD):
    """RC parts and delays of each code from the last whole cycle in its window.

    The first window opens after ready's rise, where the first cycle starts, so that
    unsettled cycle is never measured.
    """
    start, end = windows[0]
    windows = [(max(start, ready + guard), end)] + list(windows[1:])
    return {code: split_cycle(falls, rises, difference, window, guard)
            for code, window in zip(codes, windows)}


def half_period_run(env, codes, table):
    """One transient through the codes in turn; RC parts and delays of each code, and ready."""
    vdd = float(env["vdd"])
    scale = time_scale(env)
    windows = segments(codes, table, env.get("range_1k", 0), scale)
    schedule = [(start, table[code]) for code, (start, _) in zip(codes, windows)]
    stop = windows[-1][1]
    waves = {
        "fit_pf.txt": "v(xosc.pf)",
        "fit_pr.txt": "v(xosc.pr)",
        "fit_ready.txt": "v(ready)",
        "fit_input.txt": "v(xosc.inp)-v(xosc.inn)",
    }
    tag = "halves_" + "_".join(str(code) for code in codes)
    oscsim.run_deck(oscsim.oscillator_deck(env, schedule, vdd, float(env["temp"]), stop, waves),
                    tag, env["dir"])
    folder = Path(env["dir"])
    falls, rises, ready = (measure.edges(*measure.read_wrdata(folder / name), 0.3 * vdd, 0.7 * vdd)[0]
                           for name in ("fit_pf.txt", "fit_pr.txt", "fit_ready.txt"))
    if not ready:
        raise measure.MeasureError("ready never rose")
    difference = measure.read_wrdata(folder / "fit_input.txt")
    measured = split_codes(codes, windows, falls, rises, difference, ready[0], SWITCH_GUARD * scale)
    return measured, ready[0] - 1e-6


def op_check(log_text, vdd):
    """Fails on the false operating point that the behavioural xhigh body admits."""
    voltages = [float(v) for v in re.findall(r"^\s*\S+\s+=\s+([-+0-9.eE]+)\s*$", log_text, re.M)]
    if not voltages:
        raise measure.MeasureError("the operating point printed no node voltages")
    worst = max(voltages, key=abs)
    if worst > vdd + FALSE_SOLUTION_MARGIN or worst < -FALSE_SOLUTION_MARGIN:
        raise measure.MeasureError(f"false operating point: a node sits at {worst:.3g} V")


def range_nodes(env):
    """The core's rng and rngb and the comparator's range input, tied for the bench's range."""
    return ("vdd", "0") if env.get("range_1k", 0) else ("0", "vdd")


def bank_deck(env, banks, branch):
    """Cd of one branch at each bank value, read at the node at 100 kHz like the bank bench."""
    vdd = float(env["vdd"])
    rng, rngb = range_nodes(env)
    phases = "\n".join(f"V{name} {name} 0 {level * vdd}"
                        for name, level in zip(("pf", "pfb", "pr", "prb"), ACTIVE[branch]))
    steps = []
    for index, bank in enumerate(banks):
        levels = oscsim.bank_levels(bank, vdd)
        alters = "\n".join(f"alter vb{bit} dc = {level}" for bit, level in enumerate(levels))
        steps.append(f"""{alters}
op
print all
destroy
ac lin 1 100k 100k
let cd[{index}] = imag(-i(vprobe)) / (2 * pi * 100k)
destroy""")
    sources = "\n".join(f"Vb{bit} b{bit} 0 0" for bit in range(oscsim.BANK_BITS))
    bits = " ".join(f"b{bit}" for bit in range(oscsim.BANK_BITS))
    body = "\n".join(steps)
    # the bank bench's solver, for the floating plates of unselected bits
    return f"""slow-ebb model fit: Cd of the {branch} branch
.include {env['header']}
.include {env['netlist']}
.temp {env['temp']}
.options sparse
Vdd vdd 0 {vdd}
{phases}
Vprobe xdut.{PROBE[branch]} 0 dc {vdd / 2} ac 1
Vthreshold inn 0 {vdd / 2}
{sources}
Xdut vdd 0 pf pfb pr prb inp inn {bits} {rng} {rngb} core
.control
let cd = vector({len(banks)})
{body}
set height=1000
print cd > bank_{branch}.txt
.endc
.end
"""


def read_vector(path, count):
    values = [float(v) for v in re.findall(r"^\s*\d+\s+([-+0-9.eE]+)\s*$", Path(path).read_text(), re.M)]
    if len(values) != count:
        raise measure.MeasureError(f"{path}: {len(values)} values, expected {count}")
    return values


def bank_capacitance(env):
    """Cd at bank 0 and the weight of each bank bit, in fF, for both branches."""
    banks = [0] + [1 << bit for bit in range(oscsim.BANK_BITS)]
    result = {}
    for branch in BRANCHES:
        log = oscsim.run_deck(bank_deck(env, banks, branch), f"bank_{branch}", env["dir"])
        op_check(log.read_text(), float(env["vdd"]))
        values = [v * 1e15 for v in read_vector(Path(env["dir"]) / f"bank_{branch}.txt", len(banks))]
        result[branch] = (values[0], [v - values[0] for v in values[1:]])
    return result


def noise_deck(env, bank):
    """Comparator input noise at its trip point and the falling Cd node's noise at one bank."""
    vdd = float(env["vdd"])
    levels = " ".join("vdd" if level else "0" for level in oscsim.bank_levels(bank, vdd))
    rng, rngb = range_nodes(env)
    return f"""slow-ebb model fit: noise at the threshold crossing
.include {env['header']}
.include {env['netlist']}
.temp {env['temp']}
.options sparse
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en vbp ready bias
Vinp_noise inp_noise 0 dc {vdd / 2} ac 1
Xnoise vdd 0 inp_noise inn_noise vbp ready {rng} cmp_noise comparator
Xnoise_load vdd 0 cmp_noise ready clk_noise pf_noise pfb_noise pr_noise prb_noise schmitt_nol
Lhold cmp_noise inn_noise 1e6
Chold inn_noise 0 1
Vpf pf 0 dc {vdd} ac 1
Vpfb pfb 0 0
Vpr pr 0 0
Vprb prb 0 {vdd}
Xcore vdd 0 pf pfb pr prb core_inp core_inn {levels} {rng} {rngb} core
Cinput core_inp 0 20f
.control
op
print all
destroy all
noise v(cmp_noise) vinp_noise dec 20 1 20meg
setplot noise1
wrdata noise_comparator.txt inoise_spectrum
destroy all
noise v(core_inp) vpf dec 20 1 20meg
setplot noise1
wrdata noise_cd.txt onoise_spectrum
.endc
.end
"""


def fit(capacitance, measured, codes, table, vdd):
    """Model parameters from Cd at the fitted codes and their measured half-periods.

    tau = R (Cd + Cpar) through the two codes, with tau = RC part / ln 2. The loop delay is
    the mean over halves and codes, and the offset is the half difference of the two halves'
    delays times the node slope vdd / (2 tau) at the crossing.
    """
    low, high = codes
    params = {"vdd": vdd}
    offsets, delays = [], []
    for branch in BRANCHES:
        c0, weights = capacitance[branch]

        def cd(code):
            bank = table[code]
            return c0 + sum(w for bit, w in enumerate(weights) if bank >> bit & 1)

        tau_low = measured[low][0][branch] / math.log(2)
        tau_high = measured[high][0][branch] / math.log(2)
        if cd(high) <= cd(low) or tau_high <= tau_low:
            raise measure.MeasureError(f"{branch} branch: Cd or tau does not rise with the code")
        resistance = (tau_high - tau_low) / (cd(high) - cd(low)) * 1e15
        params[f"{branch}_r_mohm"] = resistance / 1e6
        params[f"{branch}_cpar_ff"] = tau_low / resistance * 1e15 - cd(low)
        params[f"{branch}_c0_ff"] = c0
        for bit, weight in enumerate(weights):
            params[f"{branch}_w{bit}_ff"] = weight
    for code in codes:
        rc, delay = measured[code]
        delays += [delay["fall"], delay["rise"]]
        tau = sum(rc.values()) / 2 / math.log(2)
        offsets.append((delay["fall"] - delay["rise"]) / 2 * vdd / (2 * tau))
    params["delay_us"] = sum(delays) / len(delays) * 1e6
    params["offset_mv"] = sum(offsets) / len(offsets) * 1e3
    return params


RANGE_NAMES = ("10 kHz", "1 kHz")
PARAMS_FILES = ("osc_params.txt", "osc_params_1k.txt")


def write_params(path, params, corner, range_1k=0):
    lines = [f"# slow_ebb_osc model parameters of the {RANGE_NAMES[range_1k]} range at {corner}, "
             "generated by scripts/model_fit.py from the block benches; do not edit"]
    lines += [f"{name} {value:.6g}" if isinstance(value, float) else f"{name} {value}"
              for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def corner_params(env, codes=FIT_CODES, extra=()):
    """Runs the block benches at the corner and writes the model's parameter file.

    Returns the file's path, the parameters and the half-period data.
    """
    range_1k = env.get("range_1k", 0)
    table = trim_map.read_spice(range_1k=range_1k)
    vdd = float(env["vdd"])
    capacitance = bank_capacitance(env)
    run_codes = sorted(set(codes) | set(extra))
    measured, ready = half_period_run(env, run_codes, table)
    params = fit(capacitance, measured, codes, table, vdd)
    params["ready_us"] = ready * 1e6
    log = oscsim.run_deck(noise_deck(env, table[NOISE_CODE]), "noise", env["dir"])
    op_check(log.read_text(), vdd)
    folder = Path(env["dir"])
    terms = post.crossing_noise(folder / "noise_comparator.txt", folder / "noise_cd.txt",
                                params["delay_us"] * 1e-6, float(env["temp"]), post.cap_corner())
    params["noise_uv"] = math.sqrt(sum(t * t for t in terms)) * 1e6
    params["seed"] = 1
    for code in run_codes:
        rc, delay = measured[code]
        print(f"code {code}: RC part fall {rc['fall'] * 1e6:.4f} us rise {rc['rise'] * 1e6:.4f} us, "
              f"delay fall {delay['fall'] * 1e6:.4f} us rise {delay['rise'] * 1e6:.4f} us",
              file=sys.stderr)
    path = Path(env["dir"]) / PARAMS_FILES[range_1k]
    write_params(path, params, env["corner"], range_1k)
    return path, params, measured
