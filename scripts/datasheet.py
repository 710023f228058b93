"""Datasheet plots and the electrical table from one signoff run of signoff/ldo.toml."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
DASHES = {"tt": "-", "slow": "--", "fast": ":"}

# where each bench's figures come from
SOURCES = {
    "startup": "whole circuit, every block extracted",
    "trim": "whole circuit, every block extracted",
    "enable_pulse": "whole circuit, every block extracted",
    "quiescent": "whole circuit, every block extracted",
    "offset": "extracted ota, stage2 and comparator",
    "stability": "run mode, every block extracted",
    "psrr": "run mode, every block extracted",
    "loadreg": "run mode, every block extracted",
    "load_step": "run mode, every block extracted",
    "line_step": "run mode, every block extracted",
    "short_circuit": "run mode, every block extracted",
    "noise": "run mode, every block extracted",
    "noise_devices": "lone kit devices",
    "model": "model against whole circuit",
    "logic": "RTL in d_cosim around the model; reset test in Icarus",
    "flow": "routed logic",
}


def corner_of(where):
    match = re.match(r"(tt|slow|fast)(?![a-z])", where)
    if not match:
        raise ValueError(f"no corner in {where!r}")
    return match.group(1)


def read_values(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise ValueError(f"{path} holds no values")
    for row in rows:
        values[row["row"]][corner_of(row["where"])].append(float(row["value"]))
    return values


def read_columns(path):
    """A wrdata file with vector names: one float list a column."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        if not line.strip():
            continue
        numbers = [float(word) for word in line.split()]
        if len(numbers) != len(names):
            raise ValueError(f"{path}: {len(numbers)} numbers under {len(names)} names")
        for name, number in zip(names, numbers):
            columns[name].append(number)
    if not columns[names[0]]:
        raise ValueError(f"{path} holds no data")
    return columns


def run_folder(spec, bench, corner, **point):
    name = "_".join([corner] + [f"{key}_{value}" for key, value in sorted(point.items())])
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise FileNotFoundError(folder)
    return folder


FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def at_points(row):
    """Run-folder name parts that the row's at table allows, one set for each key."""
    points = []
    for key, value in row.get("at", {}).items():
        choices = value if isinstance(value, list) else [value]
        points.append({f"{key}_{choice:g}" if isinstance(choice, float) else f"{key}_{choice}" for choice in choices})
    return points


def from_run_logs(spec, row):
    """A row that values.csv lacks (signoff leaves out a row in which a run gave no value),
    read from the figures that each of its bench's runs printed in run.log.

    Returns the values by corner and the runs that printed no value for the row.
    """
    bench, figure = row["figure"].split(".", 1)
    found, silent = defaultdict(list), []
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if (path / "run.log").is_file())
    for folder in folders:
        try:
            corner = corner_of(folder.name)
        except ValueError:
            continue
        parts = set(folder.name.split("_"))
        names = {"_".join(pair) for pair in zip(folder.name.split("_"), folder.name.split("_")[1:])}
        if corner not in row.get("corners", CORNERS) or any(not (point & (names | parts)) for point in at_points(row)):
            continue
        printed = [float(match.group(2)) for line in folder.joinpath("run.log").read_text(errors="replace").splitlines()
                   if (match := FIGURE_LINE.match(line)) and match.group(1) == figure]
        if printed:
            found[corner].append(printed[-1])
        else:
            silent.append(folder.name.replace("_", " "))
    return found, silent


def summary(rows, values, spec=None):
    """min, typical (median at tt) and max of each row over corners and samples.

    A row missing from values.csv is read from its runs' logs when spec is given, and
    the runs that gave it no value are named; a row with no value at all says so.
    """
    table = []
    for row in rows:
        found, silent = values.get(row["name"]), []
        if not found and spec is not None:
            found, silent = from_run_logs(spec, row)
        limit = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        entry = {"name": row["name"], "about": row.get("about", ""), "limit": limit, "unit": row.get("unit", ""),
                 "source": SOURCES.get(row["figure"].split(".")[0], ""), "silent": silent}
        if not found:
            entry.update({"min": None, "typ": None, "max": None, "corners": "no value", "samples": 0})
            table.append(entry)
            continue
        every = [value for corner in CORNERS for value in found.get(corner, [])]
        typical = sorted(found.get("tt", [])) or [None]
        entry.update({
            "min": min(every), "typ": typical[len(typical) // 2], "max": max(every),
            "corners": ", ".join(corner for corner in CORNERS if corner in found),
            "samples": max(len(found[corner]) for corner in found)})
        table.append(entry)
    return table


def corners_text(entry):
    if not entry["samples"]:
        text = "no run gave a value"
    else:
        text = f"{entry['corners']}; {entry['samples']} a corner"
    if entry["silent"]:
        text += f"; no value from {', '.join(entry['silent'])} (read from the runs' logs)"
    return text


def number(value):
    return "" if value is None else f"{value:.3g}"


def write_table(table, path, run):
    lines = [f".. generated by scripts/datasheet.py from {run}/values.csv", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Corners, values", "     - From"]
    for entry in table:
        lines += [f"   * - {entry['about']} ({entry['name']})", f"     - {entry['limit']}",
                  f"     - {number(entry['min'])}", f"     - {number(entry['typ'])}", f"     - {number(entry['max'])}",
                  f"     - {entry['unit']}", f"     - {corners_text(entry)}",
                  f"     - {entry['source']}"]
    Path(path).write_text("\n".join(lines) + "\n")


def unwrapped(degrees):
    """The bench's phase margin curve, with its 360 degree jumps taken out."""
    result = [degrees[0]]
    for value in degrees[1:]:
        step = value - result[-1]
        result.append(result[-1] + step - 360 * round(step / 360))
    return result


def plot_loop_gain(spec, out, pyplot):
    figure, (gain, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(5.5, 4.2))
    for iload, style in ((1e-4, "--"), (1e-2, "-")):
        for vdd, colour in ((2.5, "tab:red"), (3.6, "tab:blue")):
            curve = read_columns(run_folder(spec, "stability", "tt", iload=iload, vdd=vdd) / "loop_gain.txt")
            label = f"{iload * 1e3:g} mA, {vdd} V"
            gain.semilogx(curve["frequency"], curve["gain_dB"], style, color=colour, label=label)
            phase.semilogx(curve["frequency"], unwrapped(curve["phase"]), style, color=colour)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 100)
    gain.legend(fontsize=7)
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("phase margin (deg)")
    phase.set_ylim(-180, 200)
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("loop gain, tt, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=90)


def plot_psrr(spec, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        curve = read_columns(run_folder(spec, "psrr", corner, iload=0.01) / "psrr.txt")
        axes.semilogx(curve["frequency"], curve["rejection"], color=COLOURS[corner], label=corner)
    axes.axhline(40, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("VIN to VOUT at 10 mA", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "psrr.png", dpi=90)


def plot_startup(spec, out, pyplot):
    figure, (whole, tail, search) = pyplot.subplots(1, 3, figsize=(9, 3.2))
    for corner in CORNERS:
        wave = read_columns(run_folder(spec, "startup", corner, iload=0.01) / "startup.txt")
        time_us = [time * 1e6 for time in wave["time"]]
        whole.plot(time_us, wave["v(vout)"], color=COLOURS[corner], label=corner)
        tail.plot(time_us, [(volts - 1.2) * 1e3 for volts in wave["v(vout)"]], color=COLOURS[corner])
        # the corners often find the same codes, so each has its own dash to show through
        search.plot(time_us, wave["trim_code"], color=COLOURS[corner], label=corner, linestyle=DASHES[corner])
    whole.set_xlabel("time (us)")
    whole.set_ylabel("VOUT (V)")
    whole.set_title("start-up at 10 mA", fontsize=9)
    whole.legend(fontsize=7)
    tail.set_xlim(30, 250)
    tail.set_ylim(-10, 10)
    tail.axhspan(-5, 5, color="grey", alpha=0.15)
    tail.set_xlabel("time (us)")
    tail.set_ylabel("VOUT - 1.2 V (mV)")
    tail.set_title("settling", fontsize=9)
    search.set_xlim(0, 14)
    search.set_xlabel("time (us)")
    search.set_ylabel("trim code")
    search.set_title("the search", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png", dpi=90)


def window(wave, start_us, stop_us):
    """Time in us and VOUT - 1.2 V in mV between two times."""
    kept = [(time * 1e6, (volts - 1.2) * 1e3) for time, volts in zip(wave["time"], wave["v(vout)"])
            if start_us <= time * 1e6 <= stop_us]
    return [time for time, _ in kept], [millivolts for _, millivolts in kept]


def plot_transients(spec, out, pyplot):
    figure, (rise, release, line) = pyplot.subplots(1, 3, figsize=(9, 3.2))
    supply = line.twinx()
    for corner in CORNERS:
        load = read_columns(run_folder(spec, "load_step", corner) / "load_step.txt")
        rise.plot(*window(load, 15, 80), color=COLOURS[corner], label=corner)
        release.plot(*window(load, 215, 280), color=COLOURS[corner])
        wave = read_columns(run_folder(spec, "line_step", corner) / "line_step.txt")
        line.plot(*window(wave, 0, 240), color=COLOURS[corner])
        supply.plot([time * 1e6 for time in wave["time"]], wave["v(vin)"], color="grey", linewidth=0.6)
    for axes in (rise, release, line):
        axes.set_xlabel("time (us)")
    rise.set_ylabel("VOUT - 1.2 V (mV)")
    rise.set_title("load step 0.1 to 10 mA", fontsize=9)
    rise.legend(fontsize=7)
    release.set_title("load release 10 to 0.1 mA", fontsize=9)
    line.set_title("line step 2.5 to 3.6 V at 10 mA", fontsize=9)
    supply.set_ylabel("VIN (V)", color="grey")
    supply.set_ylim(2, 4)
    figure.tight_layout()
    figure.savefig(out / "transients.png", dpi=90)


def plot_noise(spec, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        folder = run_folder(spec, "noise", corner)
        full = read_columns(folder / "noise_full.txt")
        light = read_columns(folder / "noise_light.txt")
        axes.loglog(full["frequency"], full["full_spectrum"], color=COLOURS[corner], label=f"{corner}, 10 mA")
        axes.loglog(light["frequency"], light["light_spectrum"], color=COLOURS[corner], linestyle="--",
                    label=f"{corner}, 0.1 mA")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("output noise density, reference noiseless", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=90)


def plot_offsets(values, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(5.5, 3.2))
    for place, corner in enumerate(CORNERS):
        before = values["offset_before_trim"].get(corner, [])
        after = values["trim_residual"].get(corner, [])
        axes.plot([place - 0.12] * len(before), before, "o", color=COLOURS[corner], fillstyle="none", markersize=4)
        axes.plot([place + 0.12] * len(after), after, "o", color=COLOURS[corner], markersize=4)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_yscale("log")
    axes.set_ylabel("input-referred offset (mV)")
    axes.set_title("before trim (open) and after trim (filled)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset_trim.png", dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of the run, such as build/signoff/ldo/spec")
    parser.add_argument("--limits", nargs="+", default=["signoff/ldo.limits.toml", "signoff/ldo.toml"])
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    values = read_values(spec / "values.csv")
    rows = [row for name in args.limits for row in tomllib.loads(Path(name).read_text()).get("spec", [])]
    table = summary(rows, values, spec)
    write_table(table, out / "datasheet_values.rst", spec)
    for entry in table:
        if entry["name"] not in values and entry["samples"]:
            values[entry["name"]] = from_run_logs(spec, next(row for row in rows if row["name"] == entry["name"]))[0]
    plot_loop_gain(spec, out, pyplot)
    plot_psrr(spec, out, pyplot)
    plot_startup(spec, out, pyplot)
    plot_transients(spec, out, pyplot)
    plot_noise(spec, out, pyplot)
    plot_offsets(values, out, pyplot)


if __name__ == "__main__":
    sys.exit(main())
