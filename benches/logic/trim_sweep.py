#!/usr/bin/env python3
"""The trim search with the RTL around the regulator model, over a fine sweep of offsets at each parameter set."""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402
import logic_bench  # noqa: E402
import search_check  # noqa: E402

LIMITS = cosim.ROOT / "signoff/ldo.limits.toml"
COLUMNS = ["set", "vos_mV", "vos_lsb", "enable_us", "code", "nearest_code", "residual_lsb", "search_cycles", "status"]


def corner_supplies(name, limits=LIMITS):
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if corner["name"] == name:
            return corner["vdd"], corner["params"]["vddl"]
    raise cosim.RunError(f"no corner {name} in {cosim.shown(limits)}")


def model_bench_parameters(corner, config, work):
    """Runs the model bench at a corner and returns the path of the parameters it wrote."""
    out = Path(work) / f"model_{corner}"
    command = [cosim.tool("signoff"), "sim", str(config), "model", "--corner", corner, "--out", str(out)]
    result = subprocess.run(command, cwd=cosim.ROOT, capture_output=True, text=True)
    (Path(work) / f"model_{corner}.log").write_text(result.stdout + result.stderr)

    # the run folder is named after the corner and the row's load, as in tt_iload_0.01
    paths = sorted((out / "spec" / "model").glob(f"{corner}*/model_parameters.json"))
    if result.returncode != 0 or len(paths) != 1:
        log = cosim.shown(Path(work) / f"model_{corner}.log")
        raise cosim.RunError(f"the model bench at {corner} gave {len(paths)} parameter files, see {log}")
    return paths[0]


def parameter_set(entry, config, work):
    """The model's defaults at tt, or a corner's parameters from the model bench or from a file."""
    if entry == "default":
        return "default", logic_bench.model_trim(), {}, cosim.VDD, cosim.VDDL, "the model's defaults"
    name, separator, path = entry.partition("=")
    if not separator:
        path = model_bench_parameters(name, config, work)
    try:
        parameters = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise cosim.RunError(f"parameter set {name}: {error}") from error
    missing = [key for key in ("lsb", "trim_zero") if not isinstance(parameters.get(key), (int, float))]
    if missing:
        raise cosim.RunError(f"parameter set {name} has no {', '.join(missing)}")
    trim = logic_bench.Trim(float(parameters["lsb"]), float(parameters["trim_zero"]))
    declared = search_check.parameter_names(cosim.MODEL.read_text())
    others = {key: value for key, value in parameters.items()
              if key in declared and key not in ("vos", "lsb", "trim_zero")}
    source = f"the model bench's parameters at {name}"
    dropped = sorted(key for key in parameters if key not in declared)
    if dropped:
        source += f" without {' '.join(dropped)}, which the model does not declare"
    vdd, vddl = corner_supplies(name)
    # the parameters are linear about the model bench's supply, below vdd by the drop of its
    # source resistance, and the supply coupling turns any other supply into an offset
    # that the search rounds in but the rounding rule does not know
    vdd = float(parameters.get("vin_dc", vdd))
    return name, trim, others, vdd, vddl, source


def rows_of(name, offsets, results, trim):
    rows = []
    for index, (vos, result) in enumerate(zip(offsets, results)):
        nearest = search_check.nearest_codes(vos, trim.lsb, trim.zero)
        row = {"set": name, "vos_mV": f"{vos * 1e3:.6f}", "vos_lsb": f"{vos / trim.lsb:.5f}",
               "enable_us": f"{cosim.enable_time(index) * 1e6:.3f}",
               "nearest_code": "/".join(str(code) for code in nearest)}
        if isinstance(result, Exception):
            row["status"] = f"stopped: {result}"
        elif not result["ready"]:
            row["status"] = "no_ready"
        else:
            kinds = search_check.judge(result, vos, trim.lsb, trim.zero)
            failed = [kind for kind, count in kinds.items() if count]
            row.update(code=result["code"], search_cycles=result["cycles"],
                       residual_lsb=f"{search_check.residual_lsb(result['code'], vos, trim.lsb, trim.zero):.5f}",
                       status=" ".join(failed) or "ok")
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sets", nargs="+",
                        help="default, CORNER (parameters from the model bench at that corner) or CORNER=FILE")
    parser.add_argument("--config", default="signoff/ldo.toml", help="configuration holding the model bench")
    parser.add_argument("--offsets", type=int, default=2000)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default=str(cosim.ROOT / "build/trim_sweep"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", default="", help="the command that made the record")
    args = parser.parse_args(argv)

    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        image = cosim.compile_rtl(work)
        osdi = cosim.compile_model(work)
    except (cosim.RunError, search_check.MeasureError) as error:
        print(f"trim sweep: {error}", file=sys.stderr)
        return 1

    # a set without parameters is recorded as such and the others still run
    sets = []
    missing = []
    for entry in args.sets:
        try:
            sets.append(parameter_set(entry, args.config, work))
        except (cosim.RunError, search_check.MeasureError) as error:
            missing.append(f"# set {entry.partition('=')[0]}: not run, {error}")

    rows = []
    notes = []
    summaries = []
    for name, trim, others, vdd, vddl, source in sets:
        offsets = logic_bench.sweep_offsets(trim, args.offsets)
        results = cosim.sweep(work / name, offsets, trim, image, osdi, args.jobs, others, vdd, vddl, keep_going=True)
        rows.extend(rows_of(name, offsets, results, trim))
        notes.append(f"# set {name}: {source}, lsb {trim.lsb * 1e3:.4f} mV, trim_zero {trim.zero:g}, "
                     f"vin {vdd:.6g} V, vddl {vddl:g} V")
        finished = [(vos, result) for vos, result in zip(offsets, results) if not isinstance(result, Exception)]
        figures = logic_bench.tally([vos for vos, _ in finished], [result for _, result in finished], trim)
        figures["stopped"] = len(results) - len(finished)
        summaries.append((name, figures))

    with open(args.out, "w", newline="") as handle:
        handle.write(f"# generated by benches/logic/trim_sweep.py; {args.note}\n")
        for note in notes + missing:
            handle.write(note + "\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)

    bad = 0
    for name, figures in summaries:
        bad += figures["search_failures"] + figures["stopped"]
        print(f"{name}: {args.offsets} searches, {figures['stopped']} stopped, {figures['code_misses']} code misses, "
              f"{figures['long_searches']} longer than {search_check.MAX_CYCLES} cycles, "
              f"{figures['no_ready']} without ready, "
              f"worst residual {figures.get('worst_residual_lsb', float('nan')):.3f} LSB, "
              f"at most {figures.get('max_search_cycles', 0)} cycles")
    for note in missing:
        print(note[2:], file=sys.stderr)
    return 1 if bad or missing else 0


if __name__ == "__main__":
    sys.exit(main())
