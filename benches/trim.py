#!/usr/bin/env python3
"""Trim search on transistors: six bits through the trim map, then rounding to the nearer code."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
import oscsim  # noqa: E402
import trim_map  # noqa: E402

SHEET_OHMS = {"high": 2300.0, "low": 1700.0}
CAP_CORNER = {"high": "high", "low": "low"}


def search(periods_of):
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if periods_of(trial) <= oscsim.TARGET_PERIOD:
            code = trial
    candidates = [code] + ([code + 1] if code < 63 else [])
    return min(candidates, key=lambda k: abs(periods_of(k) - oscsim.TARGET_PERIOD))


def rd_replica(env):
    """Simulated Rd and its res_xhigh_po part, from a copy of the falling string in the netlist."""
    netlist = Path(env["netlist"]).read_text().splitlines()
    string = [line.split() for line in netlist if line.upper().startswith("XRF")]
    xhigh = [fields for fields in string if "res_xhigh_po" in fields[4]]
    if not string or not xhigh:
        raise oscsim.SimError("no falling Rd string (XRF...) in the netlist")

    def copy(rows, prefix):
        return "\n".join(" ".join(["X" + prefix + f[0][1:], prefix + f[1], prefix + f[2], "0"] + f[4:])
                         for f in rows)

    deck = f"""Rd replica
.include {env['header']}
.temp {env['temp']}
{copy(string, 'rd_')}
{copy(xhigh, 'xh_')}
Vrd rd_{string[0][1]} 0 1
Vrd_end rd_{string[-1][2]} 0 0
Vxh xh_{xhigh[0][1]} 0 1
Vxh_end xh_{xhigh[-1][2]} 0 0
.control
op
let rd_ohm = -1/i(Vrd)
let xhigh_ohm = -1/i(Vxh)
echo "replica $&rd_ohm $&xhigh_ohm"
.endc
.end
"""
    log = oscsim.run_deck(deck, "rd_replica", env["dir"])
    for line in log.read_text().splitlines():
        if line.startswith("replica "):
            fields = line.split()
            rd_total, xhigh = float(fields[1]), float(fields[2])
            # a false operating point of the xhigh body shows as an absurd resistance
            if not (1e6 < rd_total < 3e7 and 1e5 < xhigh < rd_total):
                raise oscsim.SimError(f"replica gave Rd {rd_total:g} and xhigh {xhigh:g} ohm")
            return rd_total, xhigh
    raise oscsim.SimError(f"no replica figures in {log}")


def kit_code(table, code, period, rd_total, xhigh_body, temperature, sheet, cap):
    """Fractional code that the kit's Rd (xhigh coefficients restored) would need for the target."""
    kit = measure.kit_period(period, rd_total, xhigh_body, temperature, sheet)
    wanted = trim_map.cd_ff(table[code], cap) * oscsim.TARGET_PERIOD / kit
    caps = [trim_map.cd_ff(b, cap) for b in table]
    if wanted <= caps[0]:
        return -math.log(caps[0] / wanted) / math.log(caps[1] / caps[0])
    if wanted >= caps[-1]:
        return 63 + math.log(wanted / caps[-1]) / math.log(caps[-1] / caps[-2])
    for k in range(63):
        if caps[k] <= wanted <= caps[k + 1]:
            return k + math.log(wanted / caps[k]) / math.log(caps[k + 1] / caps[k])
    raise ValueError("trim map is not rising")


def main():
    env = oscsim.environment()
    table = trim_map.read_spice()
    cache = {}

    def periods_of(code):
        if code not in cache:
            cache[code] = oscsim.period(env, table[code])
            print(f"code {code} bank {table[code]}: {cache[code] * 1e6:.4f} us", file=sys.stderr)
        return cache[code]

    code = search(periods_of)
    period = cache[code]
    error = abs(1 / period - 1 / oscsim.TARGET_PERIOD) * oscsim.TARGET_PERIOD * 100
    rd_total, xhigh_body = rd_replica(env)
    sheet = SHEET_OHMS.get(env["res"], 2000.0)
    cap = CAP_CORNER.get(env["cap"], "nom")
    needed = kit_code(table, code, period, rd_total, xhigh_body, float(env["temp"]), sheet, cap)
    print(f"code = {code}")
    print(f"period_us = {period * 1e6:.4f}")
    print(f"error_pct = {error:.4f}")
    print(f"kit_code = {needed:.2f}")
    print(f"simulations = {len(cache)}")
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
