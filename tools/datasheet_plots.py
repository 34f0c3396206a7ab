import argparse
import csv
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lobmix import measure, post  # noqa: E402
from lobmix.measure import MeasureError  # noqa: E402

FOLDER = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?:_(?P<parameter>hirange|ramp_us)_(?P<value>[0-9.]+))?$")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
FIGURE_IN = (6.4, 4.0)
DPI = 90
AGREEMENT = 1e-3  # relative, between a plotted figure and the run's values.csv
RANGE_NAME = {"0": "low range", "1": "high range"}


class PlotError(Exception):
    pass


@contextmanager
def bench_folder(path):
    # lobmix.post finds its run folder through SIGNOFF_DIR, as under signoff
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(path)
    try:
        yield
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def parse_folder(name):
    match = FOLDER.match(name)
    if not match:
        raise PlotError(f"cannot read the corner and parameter of run folder {name}")
    parameters = {match["parameter"]: match["value"]} if match["parameter"] else {}
    return match["corner"], parameters


def where(corner, parameters):
    return " ".join([corner] + [f"{key}={value}" for key, value in parameters.items()])


# RUN FOLDERS

class Run:
    def __init__(self, roots):
        self.roots = [Path(root) for root in roots]
        self.values = {}
        for root in self.roots:
            path = root / "spec" / "values.csv"
            if not path.is_file():
                raise PlotError(f"{path}: no such file, so {root} is not a finished sign-off run")
            self.values.update(read_values_csv(path))

    def bench(self, name):
        found = [root / "spec" / name for root in self.roots if (root / "spec" / name).is_dir()]
        if not found:
            raise PlotError(f"no run folders of bench {name} under {', '.join(map(str, self.roots))}")
        if len(found) > 1:
            raise PlotError(f"bench {name} was run in more than one of the folders given: {', '.join(map(str, found))}")
        folders = {}
        for folder in sorted(path for path in found[0].iterdir() if path.is_dir()):
            corner, parameters = parse_folder(folder.name)
            folders[(corner, tuple(sorted(parameters.items())))] = folder
        if not folders:
            raise PlotError(f"{found[0]} holds no corner folders")
        return folders

    def value(self, row, corner, parameters):
        key = (row, where(corner, parameters))
        if key not in self.values:
            raise PlotError(f"values.csv has no row {row} at {key[1]}")
        return self.values[key]


def read_values_csv(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error) as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise PlotError(f"{path}: expected the columns row, where, value and netlist")
    for number, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError) as error:
            raise PlotError(f"{path}:{number}: cannot read the value {row['value']!r}") from error
        values[(row["row"], row["where"])] = value
    return values


def netlist_note(folders):
    extracted, count = set(), 0
    for folder in folders:
        path = folder / "cells.spice"
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error}") from error
        cells = set()
        for previous, line in zip(lines, lines[1:]):
            match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match and previous.strip() == f"* {match.group(1)}":
                cells.add(match.group(1))
        if not cells:
            raise PlotError(f"{path}: no cell found")
        extracted |= {match.group(1) for match in re.finditer(r"^\* (\S+), extracted", "\n".join(lines), re.MULTILINE)}
        count += 1
    if not count:
        raise PlotError("no run folder to name the netlists of")
    if not extracted:
        return "every cell from its schematic"
    return f"{', '.join(sorted(extracted))} extracted, other cells from their schematics"


def agree(figure, recorded, what):
    if not math.isclose(figure, recorded, rel_tol=AGREEMENT, abs_tol=1e-6):
        raise PlotError(f"{what}: the plot gives {figure:.6g}, values.csv holds {recorded:.6g}")


def by_corner(folders, parameter=None):
    selected = {}
    for (corner, parameters), folder in folders.items():
        parameters = dict(parameters)
        if parameter is None or parameters.get(parameter[0]) == parameter[1]:
            selected.setdefault(corner, {})[tuple(parameters.items())] = folder
    if not selected:
        raise PlotError(f"no run folder with {parameter[0]}={parameter[1]}")
    return dict(sorted(selected.items(), key=lambda item: corner_key(item[0])))


def check_run(folder):
    with bench_folder(folder):
        post.check_operating_point()


# PLOTS

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_IN, dpi=DPI, **options)
    return figure, axes


def finish(figure, path, folders):
    folders = list(folders)
    note = netlist_note(folders)
    runs = sorted({str(folder.parents[2]) for folder in folders})
    corners = sorted({parse_folder(folder.name)[0] for folder in folders}, key=corner_key)
    figure.text(0.01, 0.01, f"Corners: {', '.join(corners)}. Netlists: {note}.\nMade by tools/datasheet_plots.py from {', '.join(runs)}.", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/datasheet_plots.py"})
    plt.close(figure)
    return path


def read_flatness(run):
    curves = []
    for corner, folders in by_corner(run.bench("flatness"), ("hirange", "1")).items():
        folder = next(iter(folders.values()))
        check_run(folder)
        gains = []
        with bench_folder(folder):
            for rf_hz in post.FLATNESS_HZ:
                gain, _, _, _ = post.zero_if_gain(f"flat_{rf_hz / 1e6:.0f}", rf_hz, lo_hz=rf_hz)
                gains.append(measure.db20(gain))
        ripple = max(gains) - min(gains)
        agree(ripple, run.value("gain_flatness", corner, {"hirange": "1"}), f"flatness ripple at {corner}")
        curves.append({"corner": corner, "folder": folder, "frequency": list(post.FLATNESS_HZ), "gain_db": gains, "ripple_db": ripple})
    return curves


def read_if_response(run):
    curves = []
    for corner, folders in by_corner(run.bench("ifbw")).items():
        for parameters, folder in sorted(folders.items()):
            hirange = dict(parameters).get("hirange")
            if hirange not in RANGE_NAME:
                raise PlotError(f"{folder}: no range in the folder name")
            check_run(folder)
            columns = measure.read_wrdata(folder / "ifbw_ac.txt")
            response = columns["gain_re"] + 1j * columns["gain_im"]
            bandwidth = measure.bandwidth_3db(columns["frequency"], response)
            agree(bandwidth / 1e6, run.value("if_bandwidth", corner, dict(parameters)), f"IF bandwidth at {corner} hirange={hirange}")
            curves.append({"corner": corner, "hirange": hirange, "folder": folder, "frequency": columns["frequency"],
                           "gain_db": 20 * np.log10(np.abs(response)), "bandwidth_hz": bandwidth})
    return curves


def read_compression(run):
    curves = []
    for corner, folders in by_corner(run.bench("p1db"), ("hirange", "0")).items():
        folder = next(iter(folders.values()))
        check_run(folder)
        amplitudes, gains = [], []
        with bench_folder(folder):
            for step in post.P1DB_LADDER_MV:
                gain, pin, _, _ = post.zero_if_gain(f"p1db_{step}", post.LO_HZ)
                amplitudes.append(pin * 1e3)
                gains.append(measure.db20(gain))
        point = measure.compression_point(amplitudes, gains)
        agree(point, run.value("compression_low", corner, {"hirange": "0"}), f"1 dB compression at {corner}")
        curves.append({"corner": corner, "folder": folder, "amplitude_mv": amplitudes, "gain_db": gains, "p1db_mv": point})
    return curves


def read_noise(run):
    estimates = []
    for corner, folders in by_corner(run.bench("nf"), ("hirange", "1")).items():
        folder = next(iter(folders.values()))
        check_run(folder)
        with bench_folder(folder):
            estimate = post.nf()
        agree(estimate["nf_ssb_db"], run.value("noise_figure", corner, {"hirange": "1"}), f"noise figure at {corner}")
        estimates.append({"corner": corner, "folder": folder, **estimate})
    return estimates


def read_startup(run):
    corners = by_corner(run.bench("startup"))
    corner = "tt" if "tt" in corners else next(iter(corners))
    folders = corners[corner]
    ramps = sorted(folders, key=lambda parameters: float(dict(parameters).get("ramp_us", "nan")))
    if len(ramps) != 2 or any("ramp_us" not in dict(parameters) for parameters in ramps):
        raise PlotError(f"start-up at {corner}: expected the two supply ramps, found {len(ramps)} folders")
    curves = []
    for parameters in ramps:
        folder = folders[parameters]
        ramp = dict(parameters)["ramp_us"]
        check_run(folder)
        with bench_folder(folder):
            ready = post.startup()["ready_us"]
        agree(ready, run.value("startup", corner, dict(parameters)), f"start-up at {corner} ramp_us={ramp}")
        columns = measure.read_wrdata(folder / "startup_tran.txt")
        reference = measure.read_wrdata(folder / "startup_op.txt")
        reached = np.nonzero(columns["v(vdd)"] >= 0.95 * reference["v(vdd)"][0])[0]
        if len(reached) == 0:
            raise PlotError(f"{folder}: VDD never reaches 95 %")
        quantities = post.startup_quantities(columns)
        curves.append({"corner": corner, "ramp_us": ramp, "folder": folder, "time_us": columns["time"] * 1e6,
                       "supply_ma": quantities["supply current"] * 1e3, "if_cm": quantities["IF output CM"],
                       "mixer_cm": quantities["mixer output CM"], "ready_us": ready,
                       "ready_at_us": columns["time"][reached[0]] * 1e6 + ready})
    return curves


def plot_flatness(run, out):
    curves = read_flatness(run)
    figure, axes = new_figure()
    for curve in curves:
        axes.plot([hz / 1e9 for hz in curve["frequency"]], curve["gain_db"], marker="o",
                  label=f"{curve['corner']}, ripple {curve['ripple_db']:.2f} dB")
    axes.set_xlabel("RF = LO frequency (GHz)")
    axes.set_ylabel("zero-IF conversion gain (dB)")
    axes.set_title("Conversion gain over the band, high range")
    middle = np.mean([np.mean(curve["gain_db"]) for curve in curves])
    spread = max(1.0, max(max(curve["gain_db"]) for curve in curves) - middle, middle - min(min(curve["gain_db"]) for curve in curves))
    axes.set_ylim(middle - 1.2 * spread, middle + 1.2 * spread)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, out / "lobmix_flatness.png", (curve["folder"] for curve in curves))


def plot_if_response(run, out):
    curves = read_if_response(run)
    corners = sorted({curve["corner"] for curve in curves}, key=corner_key)
    figure, axes = new_figure()
    for curve in curves:
        axes.semilogx(curve["frequency"], curve["gain_db"], "-" if curve["hirange"] == "1" else "--",
                      color=f"C{corners.index(curve['corner'])}",
                      label=f"{curve['corner']}, {RANGE_NAME[curve['hirange']]}, {curve['bandwidth_hz'] / 1e6:.1f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, pins to IF output (dB)")
    axes.set_title("IF response with the switches held, both ranges")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, out / "lobmix_if_response.png", (curve["folder"] for curve in curves))


def plot_compression(run, out):
    curves = read_compression(run)
    figure, axes = new_figure()
    for number, curve in enumerate(curves):
        axes.semilogx(curve["amplitude_mv"], curve["gain_db"], marker="o", color=f"C{number}",
                      label=f"{curve['corner']}, 1 dB at {curve['p1db_mv']:.0f} mV")
        axes.plot([curve["p1db_mv"]], [curve["gain_db"][0] - 1.0], marker="x", markersize=10, color=f"C{number}")
    axes.set_xlabel("RF amplitude at the pins, peak differential (mV)")
    axes.set_ylabel("zero-IF conversion gain (dB)")
    axes.set_title("Compression, low range (x marks the 1 dB point)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return finish(figure, out / "lobmix_compression.png", (curve["folder"] for curve in curves))


def plot_noise(run, out):
    estimates = read_noise(run)
    figure, axes = new_figure()
    positions = np.arange(len(estimates))
    rf_side = [estimate["rf_side_units"] for estimate in estimates]
    if_side = [estimate["if_side_units"] for estimate in estimates]
    totals = np.add(rf_side, if_side)
    axes.bar(positions, rf_side, 0.5, label="RF side: source, Gm pair, gate bias, bleed, tank (both sidebands)")
    axes.bar(positions, if_side, 0.5, bottom=rf_side, label="switches, loads, IF amplifier and the rest")
    for position, total, estimate in zip(positions, totals, estimates):
        axes.annotate(f"NF {estimate['nf_ssb_db']:.1f} dB", (position, total), ha="center", va="bottom", fontsize=8)
    axes.set_xticks(positions, [estimate["corner"] for estimate in estimates])
    axes.set_ylabel("output noise over the source's share")
    axes.set_title("Noise estimate at the 2 MHz IF, high range")
    axes.set_ylim(0, 1.6 * max(totals))
    axes.set_xlim(-1, len(estimates))
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    return finish(figure, out / "lobmix_noise.png", (estimate["folder"] for estimate in estimates))


def plot_startup(run, out):
    curves = read_startup(run)
    figure, axes = new_figure(2, 2, sharey="row")
    for column, curve in enumerate(curves):
        current, level = axes[0][column], axes[1][column]
        current.plot(curve["time_us"], curve["supply_ma"], color="C0")
        level.plot(curve["time_us"], curve["if_cm"], color="C1", label="IF output CM")
        level.plot(curve["time_us"], curve["mixer_cm"], color="C2", label="mixer output CM")
        for panel in (current, level):
            panel.axvline(curve["ready_at_us"], color="0.4", linestyle=":", linewidth=1)
            panel.grid(True, alpha=0.3)
        current.set_title(f"{curve['ramp_us']} us ramp, ready {curve['ready_us']:.2f} us after 95 % VDD", fontsize=9)
        level.set_xlabel("time (us)")
    axes[0][0].set_ylabel("supply current (mA)")
    axes[1][0].set_ylabel("common mode (V)")
    axes[1][0].legend(fontsize=7)
    figure.suptitle(f"Start-up from 0 V at {curves[0]['corner']}, high range", fontsize=10)
    return finish(figure, out / "lobmix_startup.png", (curve["folder"] for curve in curves))


PLOTS = {
    "flatness": plot_flatness,
    "if_response": plot_if_response,
    "compression": plot_compression,
    "noise": plot_noise,
    "startup": plot_startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from sign-off run folders.")
    parser.add_argument("runs", nargs="+", help="run folders that hold spec/values.csv and spec/BENCH/CORNER")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="draw only these plots")
    args = parser.parse_args(argv)

    out = Path(args.out)
    if not out.is_dir():
        print(f"datasheet_plots: no output folder {out}", file=sys.stderr)
        return 1
    try:
        run = Run(args.runs)
        for name in args.only or PLOTS:
            try:
                path = PLOTS[name](run, out)
            except (MeasureError, KeyError) as error:
                raise PlotError(f"{name}: {error}") from error
            print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
