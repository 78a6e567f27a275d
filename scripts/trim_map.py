#!/usr/bin/env python3
"""Trim map generator: trim[5:0] to the 10-bit bank code of the Cd trim bank, one map a range."""

import argparse
import functools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bank_weights  # noqa: E402
import string_share  # noqa: E402

# cap_mim_m3_1 law C = Ca (w + dw)(l + dw), Ca in fF/um2, dw in um
CAP_CORNERS = {
    "nom": (2.0, 0.15),
    "high": (2.23, 0.245),
    "low": (1.78, 0.055),
}

# plate sides in um, as drawn in cells/trim_bank.spice and cells/branches.spice
HALF_SIDE = 1.74
UNIT_SIDE = 2.50
EIGHT_SIDE = 7.33
SIXTEEN_SIDE = 9.65
BIG_SIDE = 10.5

# fixed part of Cd as (plate count, width, length)
CD0 = [(2, 21.65, 69.65), (4, SIXTEEN_SIDE, SIXTEEN_SIDE)]

# bank bits as (plate count, plate side)
BANK_BITS = [
    (1, HALF_SIDE),
    (1, UNIT_SIDE),
    (2, UNIT_SIDE),
    (4, UNIT_SIDE),
    (1, EIGHT_SIDE),
    (1, BIG_SIDE),
    (2, BIG_SIDE),
    (4, BIG_SIDE),
    (8, BIG_SIDE),
    (16, BIG_SIDE),
]

# range_1k index to range name; the 1 kHz map counts the Rd string's share of the period as
# capacitance the bank cannot trim
RANGES = ("10k", "1k")

# Steps are taken from the drawn bank's fit, which reproduces a scan of every bank value on
# the extracted core within a few aF. The limit keeps half a hundredth of a step (about
# 0.5 fF) in hand. At 0.99% the big plates of bits 5 to 9 cut the 10 kHz span to 1.776.
STEP_LIMIT = 0.00995
BRANCHES = ("fall", "rise")
CODES = 64

HERE = Path(__file__).resolve().parent
SPICE_TABLE = HERE.parent / "benches" / "trim_map.spice"
RTL_TABLE = HERE.parent / "rtl" / "slow_ebb_trim_map.svh"


def plate_ff(side, corner, length=None):
    area_cap, dw = CAP_CORNERS[corner]
    return area_cap * (side + dw) * ((side if length is None else length) + dw)


def check_bank(bank):
    if not 0 <= bank < 1 << len(BANK_BITS):
        raise ValueError(f"bank value {bank} is outside 0 to {(1 << len(BANK_BITS)) - 1}")


def plates_ff(bank, corner):
    """Selected plates and Cd0 of one branch in fF, by the kit's law alone."""
    check_bank(bank)
    total = sum(count * plate_ff(width, corner, length) for count, width, length in CD0)
    for bit, (count, side) in enumerate(BANK_BITS):
        if bank >> bit & 1:
            total += count * plate_ff(side, corner)
    return total


def cd_ff(bank, corner, branch="fall", range_1k=0):
    """Cd at the drawn branch node in fF, from the fit of the drawn bank, plus in the 1 kHz range
    the string's share."""
    check_bank(bank)
    share = string_share.SHARE_FF[corner] if check_range(range_1k) else 0.0
    return cd_table(corner, branch)[bank] + share


def check_range(range_1k):
    if range_1k not in (0, 1):
        raise ValueError(f"range_1k is {range_1k!r}, not 0 or 1")
    return range_1k


@functools.lru_cache(maxsize=None)
def cd_table(corner, branch):
    weights = bank_weights.WEIGHTS[corner][branch]
    table = []
    for bank in range(1 << len(BANK_BITS)):
        cd = weights["base"] + sum(w for bit, w in enumerate(weights["bits"]) if bank >> bit & 1)
        cd += sum(w for (i, j), w in weights["pairs"].items() if bank >> i & 1 and bank >> j & 1)
        table.append(cd)
    return tuple(table)


def ratios(low, high, range_1k=0):
    """Cd at bank value high over Cd at low, at every cap corner and branch."""
    return [cd_ff(high, c, b, range_1k) / cd_ff(low, c, b, range_1k) for c in CAP_CORNERS for b in BRANCHES]


def step(low, high, range_1k=0):
    """Worst relative step in Cd from bank value low to high over the cap corners and branches."""
    return max(ratios(low, high, range_1k)) - 1


def build(limit=STEP_LIMIT, codes=CODES, range_1k=0):
    # Greedy: each entry is the largest bank value whose step stays within the limit at
    # every cap corner, which stretches the range as far as the limit allows. Where the bank
    # runs out first, the map spreads its codes evenly over the whole bank instead.
    table = [0]
    top = (1 << len(BANK_BITS)) - 1
    for _ in range(codes - 1):
        last = table[-1]
        best = None
        for bank in range(last + 1, top + 1):
            moves = ratios(last, bank, range_1k)
            if min(moves) > 1 and max(moves) - 1 <= limit:
                best = bank
        if best is None:
            if last == top:
                return spread_evenly(limit, codes, range_1k)
            raise RuntimeError(f"no bank value after {last} keeps the step within {limit:.2%}")
        table.append(best)
    return table


def spread_evenly(limit, codes, range_1k):
    """Codes at even ratios of nominal Cd from bank 0 to the full bank, each step within limit."""
    top = (1 << len(BANK_BITS)) - 1
    low, high = cd_ff(0, "nom", "fall", range_1k), cd_ff(top, "nom", "fall", range_1k)
    table = [0]
    for code in range(1, codes):
        wanted = low * (high / low) ** (code / (codes - 1))
        last = table[-1]
        allowed = [bank for bank in range(last + 1, top + 1)
                   if min(ratios(last, bank, range_1k)) > 1 and step(last, bank, range_1k) <= limit]
        if not allowed:
            raise RuntimeError(f"no bank value after {last} keeps the step within {limit:.2%}")
        table.append(min(allowed, key=lambda bank: abs(cd_ff(bank, "nom", "fall", range_1k) - wanted)))
    return table


def spread(table, law=cd_ff, range_1k=0):
    if law is cd_ff:
        return {c: cd_ff(table[-1], c, "fall", range_1k) / cd_ff(table[0], c, "fall", range_1k)
                for c in CAP_CORNERS}
    return {c: law(table[-1], c) / law(table[0], c) for c in CAP_CORNERS}


def worst_step(table, range_1k=0):
    return max(step(a, b, range_1k) for a, b in zip(table, table[1:]))


def offset_steps(range_1k):
    """Nominal Cd at bank 0 in mean bank steps, for the decks' one-step trim estimate."""
    top = (1 << len(BANK_BITS)) - 1
    mean_step = (cd_ff(top, "nom", "fall", 0) - cd_ff(0, "nom", "fall", 0)) / top
    return round(cd_ff(0, "nom", "fall", range_1k) / mean_step)


VECTORS = ("trim_map", "trim_map_1k")
OFFSETS = ("cd_offset", "cd_offset_1k")


def render_spice(tables):
    lines = [
        f"* Trim maps: trim code 0 to 63 to the {len(BANK_BITS)}-bit bank code, 10 kHz and 1 kHz range.",
        "* Generated by scripts/trim_map.py from the fit of the drawn bank and the string's share; do not edit.",
    ]
    for range_1k, table in enumerate(tables):
        lines.append(f"* {RANGES[range_1k]}: worst step {worst_step(table, range_1k):.4%}, range "
                     + ", ".join(f"{c} {r:.4f}" for c, r in spread(table, range_1k=range_1k).items()))
    lines.append(".control")
    for range_1k, table in enumerate(tables):
        lines.append(f"compose {VECTORS[range_1k]} values {' '.join(str(v) for v in table)}")
    for range_1k in range(len(tables)):
        lines.append(f"let {OFFSETS[range_1k]} = {offset_steps(range_1k)}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


FUNCTIONS = ("trim_to_bank", "trim_to_bank_1k")


def render_svh(tables):
    width = len(BANK_BITS)
    lines = ["// Generated by scripts/trim_map.py from the fit of the drawn bank and the string's share; do not edit."]
    for range_1k, table in enumerate(tables):
        name = FUNCTIONS[range_1k]
        lines += [
            "",
            f"// {RANGES[range_1k].replace('k', ' kHz')} range, worst step {worst_step(table, range_1k):.4%}",
            f"function automatic logic [{width - 1}:0] {name}(input logic [5:0] code);",
            "  case (code)",
        ]
        lines += [f"    6'd{code}: {name} = {width}'d{bank};" for code, bank in enumerate(table)]
        lines += ["  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def read_spice(path=SPICE_TABLE, range_1k=0):
    """Reads a committed table back, failing loudly on anything unexpected."""
    text = Path(path).read_text()
    start = f"compose {VECTORS[check_range(range_1k)]} values "
    rows = [line for line in text.splitlines() if line.startswith(start)]
    if len(rows) != 1:
        raise ValueError(f"{path}: expected one '{start.strip()}' line, found {len(rows)}")
    fields = rows[0].split()[3:]
    try:
        table = [int(f) for f in fields]
    except ValueError as error:
        raise ValueError(f"{path}: bad trim map entry: {error}") from None
    if len(table) != CODES:
        raise ValueError(f"{path}: {len(table)} entries, expected {CODES}")
    if any(b <= a for a, b in zip(table, table[1:])):
        raise ValueError(f"{path}: trim map is not rising")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if the committed table differs")
    args = parser.parse_args(argv)
    tables = [build(range_1k=r) for r in range(len(RANGES))]
    text = render_spice(tables)
    outputs = {SPICE_TABLE: text, RTL_TABLE: render_svh(tables)}
    if args.check:
        stale = [path for path, body in outputs.items() if not path.exists() or path.read_text() != body]
        for path in stale:
            print(f"{path} is stale; run scripts/trim_map.py", file=sys.stderr)
        return 1 if stale else 0
    for path, body in outputs.items():
        path.parent.mkdir(exist_ok=True)
        path.write_text(body)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
