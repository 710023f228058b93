#!/usr/bin/env python3
"""The trim logic's own bench: the RTL's search around the regulator model, and its reset test in Icarus."""

import argparse
import os
import sys
from collections import namedtuple
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cosim  # noqa: E402
import search_check  # noqa: E402

Trim = namedtuple("Trim", "lsb zero")

RESET_TB = cosim.ROOT / "benches/logic/trim_sar_reset_tb.sv"
RESET_FIGURES = ["checks", "reset_value_errors", "search_errors", "unknown_outputs"]

# two LSB past the codes that clip at each end
MARGIN_LSB = 2.5


def model_trim(source=cosim.MODEL):
    if not Path(source).exists():
        raise cosim.RunError(f"{source} is missing")
    values = search_check.model_parameters(Path(source).read_text(), ["lsb", "trim_zero"])
    return Trim(values["lsb"], values["trim_zero"])


def sweep_offsets(trim, count):
    """Offsets in volts over the DAC's whole range and a little past both ends."""
    below = trim.zero - (search_check.CODES - 1) - MARGIN_LSB
    above = trim.zero + MARGIN_LSB
    return [offset * trim.lsb for offset in cosim.offsets_lsb(count, below, above)]


def tally(offsets, results, trim):
    figures = {"searches": len(results), "code_misses": 0, "long_searches": 0, "no_ready": 0}
    residuals = []
    cycles = []
    for vos, result in zip(offsets, results):
        kinds = search_check.judge(result, vos, trim.lsb, trim.zero)
        figures["code_misses"] += kinds["code_miss"]
        figures["long_searches"] += kinds["long_search"]
        figures["no_ready"] += kinds["no_ready"]
        if not result["ready"]:
            continue
        cycles.append(result["cycles"])
        ideal = search_check.nearest_codes(vos, trim.lsb, trim.zero)[0]
        if abs(search_check.residual_lsb(ideal, vos, trim.lsb, trim.zero)) <= 0.5:
            residuals.append(search_check.residual_lsb(result["code"], vos, trim.lsb, trim.zero))
    figures["search_failures"] = figures["code_misses"] + figures["long_searches"] + figures["no_ready"]
    if residuals:
        figures["worst_residual_lsb"] = abs(search_check.worst_residual(residuals))
    if cycles:
        figures["max_search_cycles"] = max(cycles)
    return figures


def search_sweep(folder, count, jobs):
    trim = model_trim()
    offsets = sweep_offsets(trim, count)
    image = cosim.compile_rtl(folder)
    osdi = cosim.compile_model(folder)
    results = cosim.sweep(folder / "searches", offsets, trim, image, osdi, jobs)
    return tally(offsets, results, trim)


def reset_test(folder, rtl=cosim.RTL):
    image = folder / "reset_tb.vvp"
    cosim.run_tool([cosim.tool("iverilog"), "-g2012", "-o", image, RESET_TB, rtl], folder / "reset_iverilog.log")

    # vvp can exit 0 on a crashed bench, so every summary line must be there
    output = cosim.run_tool([cosim.tool("vvp"), "-n", image], folder / "reset.log")
    figures = search_check.parse_figures(output, RESET_FIGURES)
    if figures["checks"] < 1:
        raise search_check.MeasureError("the reset test made no checks")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offsets", type=int, default=240, help="offsets in the sweep")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic/bench)")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or cosim.ROOT / "build/logic/bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failed = []
    searches = reset = None
    try:
        searches = search_sweep(folder, args.offsets, args.jobs)
    except (cosim.RunError, search_check.MeasureError) as error:
        failed.append(f"search sweep: {error}")
    try:
        reset = reset_test(folder)
    except (cosim.RunError, search_check.MeasureError) as error:
        failed.append(f"reset test: {error}")

    if searches:
        for name in ["searches", "code_misses", "long_searches", "no_ready", "max_search_cycles", "worst_residual_lsb"]:
            if name in searches:
                print(f"{name} = {searches[name]:g}")
    if reset:
        print(f"reset_checks = {reset['checks']:g}")
        print(f"reset_value_errors = {reset['reset_value_errors']:g}")
        print(f"reset_search_errors = {reset['search_errors']:g}")
        print(f"unknown_outputs = {reset['unknown_outputs']:g}")
    if searches and reset:
        failures = searches["search_failures"] + reset["reset_value_errors"] + reset["search_errors"]
        print(f"failures = {failures:g}")

    for message in failed:
        print(f"logic bench: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
