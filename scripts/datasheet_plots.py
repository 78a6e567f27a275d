#!/usr/bin/env python3
"""Datasheet curves from the spec folders of both ranges: frequency against temperature and supply for the
10 kHz and the 1 kHz range side by side, Cd against trim code."""

import argparse
import math
import re
import sys
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bank_fit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGES = {"10k": "10 kHz range", "1k": "1 kHz range"}
# signoff names a run folder after its corner and the parameter that --at set
RUN_SUFFIX = {"10k": "", "1k": "_range_1k_1.0"}
NOMINAL_KHZ = {"10k": 10.0, "1k": 1.0}
# a frequency this far from its range's nominal means a folder of the other range, or a broken run
NOMINAL_TOLERANCE = 0.1
CORNER_TEMPERATURE = {"tt": "27 C", "ss_cold": "-40 C", "ff_hot": "85 C"}
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
SOURCE = "every block extracted, transistors"
HELD = "Every block extracted, on transistors, code held at the corner's estimate"
MODELS = {"kit": "kit models", "old": "older library"}
SHORT = {"kit": "kit", "old": "older"}
STYLES = {"kit": "-", "old": "--"}
BAND_PCT = 0.75

TEMPERATURES = {"m40": -40, "m10": -10, "p27": 27, "p55": 55, "p85": 85}
SUPPLIES = {"1v62": 1.62, "1v8": 1.8, "1v98": 1.98}

WIDTH_INCHES, HEIGHT_INCHES, DPI = 6.4, 4.0, 100
# two panels, 10 kHz left and 1 kHz right
PAIR_WIDTH_INCHES, PAIR_HEIGHT_INCHES = 9.6, 4.4
SIZE_LIMIT = 80_000
TEMPERATURE_SIZE_LIMIT = 60_000

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# echoed by benches/osc_trimmed.spice into the deck's log
TRIM_ESTIMATE = re.compile(r"^trim estimate: code (\S+), bank (\S+)\s*$")
CODES = 64


class PlotError(RuntimeError):
    pass


def run_folder(spec, bench, corner, suffix=""):
    folder = Path(spec) / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing ({bench} bench at {corner})")
    return folder


def held_code(value, path):
    if value != int(value) or not 0 <= value < CODES:
        raise PlotError(f"{path}: code {value:g} is not a trim code")
    return int(value)


def near_nominal(khz, span, name, path):
    if abs(khz / NOMINAL_KHZ[span] - 1) > NOMINAL_TOLERANCE:
        raise PlotError(f"{path}: {name} gives {khz:.4f} kHz, not in the {RANGES[span]}")
    return khz


def read_figures(path):
    """Every 'name = number' line of a bench log. Other lines are the bench's own chatter."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: '{line.strip()}' is not 'name = number'") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    return figures


def required(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path} has no figure {name}")
    return figures[name]


def frequency_khz(figures, name, path):
    """Frequency in kHz from a printed period in us, which must be positive."""
    period = required(figures, name, path)
    if period <= 0:
        raise PlotError(f"{path}: {name} is {period}")
    return 1000 / period


def read_drift(spec, span="10k"):
    """Per corner: the code held, and per coefficient set the shift from 27 C in % at each
    temperature and the box drift."""
    result = {}
    for corner in CORNERS:
        path = run_folder(spec, "drift", corner, RUN_SUFFIX[span]) / "command.log"
        figures = read_figures(path)
        result[corner] = {"code": held_code(required(figures, "code", path), path)}
        for model in MODELS:
            frequency, shift = {}, {}
            for label, temperature in TEMPERATURES.items():
                name = f"{model}_period_{label}_us"
                frequency[temperature] = near_nominal(frequency_khz(figures, name, path), span, name, path)
                shift[temperature] = required(figures, f"{model}_shift_{label}_pct", path)

            # The shift is printed to 1e-4 % and the period to 1e-4 us, so 1e-3 % covers the rounding.
            for label, temperature in TEMPERATURES.items():
                expected = (frequency[temperature] / frequency[27] - 1) * 100
                if abs(shift[temperature] - expected) > 1e-3:
                    raise PlotError(f"{path}: {model}_shift_{label}_pct is {shift[temperature]}, "
                                    f"but the {model} periods give {expected:.4f}")
            drift = required(figures, f"{model}_ppm_per_c", path)
            if drift < 0:
                raise PlotError(f"{path}: {model}_ppm_per_c is {drift}")
            result[corner][model] = {"shift": shift, "drift": drift}
    return result


def read_trim_estimate(path):
    """The code the deck's one-step estimate held, from its echo in the deck's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    codes = []
    for line in path.read_text(errors="replace").splitlines():
        match = TRIM_ESTIMATE.match(line.strip())
        if match:
            try:
                codes.append(held_code(float(match.group(1)), path))
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' does not name a code") from None
    if len(codes) != 1:
        raise PlotError(f"{path}: {len(codes)} 'trim estimate' lines, expected one")
    return codes[0]


def read_supply(spec, span="10k"):
    """Per corner: the code held, and the frequency in kHz at each supply."""
    result = {}
    for corner in CORNERS:
        folder = run_folder(spec, "supply", corner, RUN_SUFFIX[span])
        path = folder / "post.log"
        figures = read_figures(path)
        result[corner] = {"code": read_trim_estimate(folder / "run.log"), "khz": {}}
        for label, vdd in SUPPLIES.items():
            name = f"period_{label}_us"
            result[corner]["khz"][vdd] = near_nominal(frequency_khz(figures, name, path), span, name, path)
    return result


def read_bank(spec):
    """Per corner: Cd in pF of the falling and rising branch at every trim code."""
    result = {}
    for corner in CORNERS:
        path = run_folder(spec, "bank", corner) / "bank_cd.txt"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        try:
            _, cd = bank_fit.read_cd(path)
        except bank_fit.FitError as error:
            raise PlotError(str(error)) from None
        result[corner] = {branch: [value / 1000 for value in values] for branch, values in cd.items()}
    return result


def new_figure(title, caption):
    drawing = Figure(figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI)
    FigureCanvasAgg(drawing)
    axes = drawing.add_subplot()
    axes.set_title(title, fontsize=11)
    drawing.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=8, color="#444444")
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return drawing, axes


def new_pair(title, caption, sharey=False):
    """Two panels under one title: the 10 kHz range left, the 1 kHz range right."""
    drawing = Figure(figsize=(PAIR_WIDTH_INCHES, PAIR_HEIGHT_INCHES), dpi=DPI)
    FigureCanvasAgg(drawing)
    left, right = drawing.subplots(1, 2, sharey=sharey)
    drawing.suptitle(title, fontsize=11)
    drawing.text(0.5, 0.015, caption, ha="center", va="bottom", fontsize=8, color="#444444")
    panels = dict(zip(RANGES, (left, right)))
    for span, axes in panels.items():
        axes.set_title(RANGES[span], fontsize=10)
        axes.grid(True, color="#dddddd", linewidth=0.6)
    return drawing, panels


def legend_above(axes, values, columns=1, size=8, handles=None):
    # Leave the top third of the axes empty, so the legend never hides a curve.
    low, high = min(values), max(values)
    span = (high - low) or abs(high) * 0.01 or 1.0
    axes.set_ylim(low - 0.08 * span, high + 0.55 * span)
    axes.legend(handles=handles, loc="upper left", fontsize=size, ncol=columns)


def save(drawing, path, limit=SIZE_LIMIT, palette=None):
    drawing.tight_layout(rect=(0, 0.05, 1, 1))
    drawing.savefig(path, dpi=DPI)
    if palette:
        with Image.open(path) as image:
            reduced = image.convert("RGB").quantize(palette)
        reduced.save(path, optimize=True)
    size = path.stat().st_size
    if size > limit:
        raise PlotError(f"{path} is {size // 1000} kB, over {limit // 1000} kB")
    return size


def temperature_lines(drift):
    """One line a corner and coefficient set: (label, colour, style, temperatures, shifts)."""
    lines = []
    for corner in CORNERS:
        for model in MODELS:
            points = sorted(drift[corner][model]["shift"].items())
            lines.append((f"{corner}, code {drift[corner]['code']}: {SHORT[model]}", COLOURS[corner],
                          STYLES[model], [t for t, _ in points], [s for _, s in points]))
    return lines


def plot_temperature(drifts, path):
    """Shift from 27 C of each range, on one scale."""
    caption = (f"{HELD}. Solid: kit models, dashed: older library's xhigh coefficient. "
               f"Grey: +/-{BAND_PCT}%")
    drawing, panels = new_pair("Frequency shift after one calibration at 27 C", caption, sharey=True)
    values = [-BAND_PCT, BAND_PCT]
    for span, axes in panels.items():
        axes.axhspan(-BAND_PCT, BAND_PCT, color="#eeeeee", zorder=0)
        lines = temperature_lines(drifts[span])
        for label, colour, style, temperatures, shifts in lines:
            axes.plot(temperatures, shifts, linestyle=style, marker="o" if style == "-" else "s",
                      markersize=3.5, color=colour, linewidth=1.2)
        axes.set_xlabel("Temperature (C)")
        axes.set_xticks(sorted(TEMPERATURES.values()))
        values += [s for *_, shifts in lines for s in shifts]
    panels["10k"].set_ylabel("Shift from 27 C (%)")
    for span, axes in panels.items():
        # colour and code a corner, line style a coefficient set: the corners fill the first
        # row of the legend and the sets the second
        corners = [Line2D([], [], color=COLOURS[corner], marker="o", markersize=3.5,
                          label=f"{corner}, code {drifts[span][corner]['code']}") for corner in CORNERS]
        models = [Line2D([], [], color="#555555", linestyle=STYLES[model], label=name)
                  for model, name in MODELS.items()]
        handles = [corners[0], models[0], corners[1], models[1], corners[2]]
        legend_above(axes, values, columns=3, size=7, handles=handles)
    return save(drawing, path, TEMPERATURE_SIZE_LIMIT, palette=64)


def plot_supply(supplies, path):
    caption = f"{HELD}. Rd without the kit's xhigh coefficients"
    drawing, panels = new_pair("Frequency against supply, code held", caption)
    for span, axes in panels.items():
        supply = supplies[span]
        for corner in CORNERS:
            points = sorted(supply[corner]["khz"].items())
            axes.plot([v for v, _ in points], [f for _, f in points], marker="o", color=COLOURS[corner],
                      label=f"{corner} at {CORNER_TEMPERATURE[corner]}, code {supply[corner]['code']}")
        axes.set_xlabel("Supply (V)")
        axes.set_xticks(sorted(SUPPLIES.values()))
        legend_above(axes, [f for corner in CORNERS for f in supply[corner]["khz"].values()])
    panels["10k"].set_ylabel("Frequency (kHz)")
    return save(drawing, path, palette=64)


def plot_bank(bank, path):
    spread = max(abs(rise / fall - 1) for corner in CORNERS
                 for fall, rise in zip(bank[corner]["fall"], bank[corner]["rise"]))
    drawing, axes = new_figure("Cd against trim code",
                               f"Cd at the branch node held at mid-rail. "
                               f"Rising branch dashed, at most {spread * 100:.2f}% from the falling one")
    for corner in CORNERS:
        for branch, style in (("fall", "-"), ("rise", "--")):
            values = bank[corner][branch]
            axes.plot(range(len(values)), values, linestyle=style, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner} {branch} ({SOURCE})")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Cd (pF)")
    axes.set_xlim(0, 63)
    legend_above(axes, [c for corner in CORNERS for values in bank[corner].values() for c in values],
                 columns=2, size=7)
    return save(drawing, path)


def shift_table(drifts):
    lines = [
        "| Range | Corner | Code held | Kit drift (ppm/C) | Kit shift at -40 C (%) | Kit shift at 85 C (%) "
        "| Older drift (ppm/C) | Older shift at -40 C (%) | Older shift at 85 C (%) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for span, drift in drifts.items():
        for corner in CORNERS:
            cells = [RANGES[span], corner, str(drift[corner]["code"])]
            for model in MODELS:
                shift = drift[corner][model]["shift"]
                cells += [f"{drift[corner][model]['drift']:.1f}", f"{shift[-40]:+.2f}", f"{shift[85]:+.2f}"]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def supply_table(supplies):
    volts = sorted(SUPPLIES.values())
    lines = ["| Range | Corner | Code held | " + " | ".join(f"{v:g} V (kHz)" for v in volts) + " |",
             "|---|---|---|" + "---|" * len(volts)]
    for span, supply in supplies.items():
        for corner in CORNERS:
            cells = [RANGES[span], corner, str(supply[corner]["code"])]
            cells += [f"{supply[corner]['khz'][v]:.5f}" for v in volts]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec-10k", type=Path, required=True,
                        help="spec folder of a 10 kHz run of the drift, supply and bank benches at the three corners")
    parser.add_argument("--spec-1k", type=Path, required=True,
                        help="spec folder of a run of the drift and supply benches with --at range_1k=1")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    specs = {"10k": args.spec_10k, "1k": args.spec_1k}

    # every figure is read before any picture is drawn
    try:
        for span, spec in specs.items():
            if not spec.is_dir():
                raise PlotError(f"spec folder {spec} of the {RANGES[span]} is missing")
        drifts = {span: read_drift(spec, span) for span, spec in specs.items()}
        supplies = {span: read_supply(spec, span) for span, spec in specs.items()}
        bank = read_bank(specs["10k"])

        args.out.mkdir(parents=True, exist_ok=True)
        written = []
        for name, plot, data in (("frequency_temperature.png", plot_temperature, drifts),
                                 ("frequency_supply.png", plot_supply, supplies),
                                 ("cd_code.png", plot_bank, bank)):
            path = args.out / name
            written.append((path, plot(data, path)))
    except PlotError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1

    for path, size in written:
        print(f"{path}: {size // 1000} kB", file=sys.stderr)
    print(shift_table(drifts))
    print()
    print(supply_table(supplies))
    return 0


if __name__ == "__main__":
    sys.exit(main())
