"""Model bench: block runs at this corner give the Verilog-A model its parameters, then model PSRR against transistors.

Run by signoff as a command bench, from the project's root, with SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VDDL set.
"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "ldo.va"
FAILURE = re.compile(r"timestep too small|doanalyses|singular matrix|aborted|error|fatal|no such vector|not available|convergence problem", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NODE = re.compile(r"^\s*([\w.]+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SAVE = "set wr_singlescale\nset wr_vecnames\noption numdgt=12"


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}; " + "; ".join(bad[:5]))
    return text


def printed(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"not measured: {', '.join(missing)}")
    return values


def read(folder, name):
    path = folder / name
    if not path.exists():
        raise SimulationError(f"{name} was not written")
    return extract.read_table(path.read_text())


def node_voltages(folder, name):
    """Circuit node voltages of an operating point written by 'print all'."""
    path = folder / name
    if not path.exists():
        raise SimulationError(f"{name} was not written")
    voltages = {}
    for line in path.read_text().splitlines():
        match = NODE.match(line)
        if match:
            voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise SimulationError(f"{name} holds no node voltages")
    return voltages


def nodeset_lines(voltages):
    return [f".nodeset v({node})={value!r}" for node, value in sorted(voltages.items())]


def scalar_row(table):
    return {name: float(values.real[0]) for name, values in table.items()}


# transistors

TRANSISTOR_NODES = {
    "vin": "v(vin)", "vout": "v(vout)", "ref": "v(ref)", "out1": "v(xcore.out1)",
    "gate": "v(xcore.gate)", "fba": "v(xcore.fba)", "fbd": "v(xcore.fbd)", "vrep": "v(xcore.vrep)",
}


def transistor_deck(header, netlist, folder, iload, nodesets=None):
    """benches/psrr.sp as it stands, with its operating point saved before its own analyses.

    Without nodesets the deck ends after the operating point and prints every node,
    so that the second deck starts from that solution and skips gmin stepping.
    """
    lines = (ROOT / "benches" / "psrr.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise SimulationError("benches/psrr.sp does not have exactly one control block")
    body, control = lines[1:starts[0]], lines[starts[0] + 1:]
    loads = [index for index, line in enumerate(body) if re.match(r"\s*\.param\s+iload\s*=", line, re.I)]
    if len(loads) != 1:
        raise SimulationError("benches/psrr.sp does not set iload exactly once")
    body[loads[0]] = f".param iload={iload!r}"
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    if nodesets is None:
        deck += [".control", "set num_threads=1", "op", f"print all > {folder}/transistor_nodes.txt", ".endc", ".end"]
    else:
        deck += [*nodeset_lines(nodesets), ".control", "set num_threads=1", "op", SAVE,
                 f"wrdata {folder}/transistor_op.txt " + " ".join(TRANSISTOR_NODES.values()), *control]
    return "\n".join(deck) + "\n"


def run_transistors(header, netlist, folder, iload):
    run_ngspice(transistor_deck(header, netlist, folder, iload), folder, "transistors_settle")
    nodesets = node_voltages(folder, "transistor_nodes.txt")
    text = run_ngspice(transistor_deck(header, netlist, folder, iload, nodesets), folder, "transistors")
    row = scalar_row(read(folder, "transistor_op.txt"))
    nodes = {key: row[vector] for key, vector in TRANSISTOR_NODES.items()}
    return nodes, printed(text, ["psrr_100k_db", "psrr_1meg_db"])


# blocks

# sources that share a run drive parts that cannot see each other
EXCITATIONS = {
    "vfba": ["vfba", "irep", "vgb", "voc"],
    "vo1": ["vo1", "vob"],
    "vo2": ["vo2"],
    "vin": ["vmain", "vstage", "vpass"],
}
# the gate held this far below vin for the floor current: the floor source stays
# saturated and the diode load carries nanoamps
FLOOR_VSG = 0.3
PROBES = ["i(vo1)", "i(vo2)", "v(gate)", "i(vstage)", "i(vob)", "i(vgb)", "i(voc)", "v(vrep)", "i(vfba)"]


def block_deck(header, netlist, folder, vddl, transistor, nodesets=None):
    vin = transistor["vin"]
    out1 = transistor["out1"]
    fba = transistor["fba"]
    vout = transistor["vout"]
    gate = transistor["gate"]
    lines = [
        "model parameters from the blocks at the regulator's operating point",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies split so that each block's current can be read",
        f"vmain vin 0 dc {vin!r}",
        f"vstage vin2 0 dc {vin!r}",
        f"vpass vin3 0 dc {vin!r}",
        "vlogic logic 0 {vddl}",
        "rlogic logic vddl 1",
        "clogic vddl 0 1n",
        "ibias 0 ibias 2u",
        "ribias ibias 0 100meg",
        "vreference reference 0 0.6",
        "rreference reference ref 1k",
        "",
        "* run mode through kit cells, trim at mid code",
        "vlow low 0 0",
        "vhigh high 0 {vddl}",
        "xbcal cal low vddl 0 sg13g2_buf_1",
        "xbclk clk low vddl 0 sg13g2_buf_1",
        "xbhalf half low vddl 0 sg13g2_buf_1",
        "xbdout dout_load dout vddl 0 sg13g2_buf_1",
        *[f"vcode{bit} code{bit} 0 0" for bit in range(5)],
        "vcode5 code5 0 {vddl}",
        *[f"xbt{bit} trim{bit} code{bit} vddl 0 sg13g2_buf_1" for bit in range(6)],
        "",
        "* the core's blocks, out1 split between the ota and the rest, fba held with the divider on it",
        "xota vin 0 ibias ref fba o1 ibout trim0 trim1 trim2 trim3 trim4 trim5 half ota",
        "xstage2 vin2 0 o2 gate ibout run vrep vout stage2",
        "xpass vin3 gate vout fbd 0 pass",
        "xcomparator vin vddl 0 o2 vrep clk cal dout valid comparator",
        "xcalsw vin vddl 0 cal clk valid gate fbd fba ref o2 vrep run calsw",
        "",
        "* gate hold for stage2's floor current, closed only in its own operating points",
        "sgate gate gatehold holdon 0 gateswitch",
        ".model gateswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15",
        f"vgatehold gatehold 0 dc {vin!r}",
        "vholdon holdon 0 dc 0",
        "* wiring between the blocks, core extraction less the leaves' own, as benches/core_wiring.inc",
        "cwout1 o2 0 7.7f",
        "cwvrep vrep 0 12f",
        "cwgate gate 0 32f",
        "cwfba fba 0 4.3f",
        "cwfbd fbd 0 58f",
        "",
        "* held at the whole regulator's operating point",
        f"vfba fba 0 dc {fba!r}",
        f"vo1 o1 0 dc {out1!r}",
        f"vo2 o2 0 dc {out1!r}",
        f"vvout vout 0 dc {vout!r}",
        "irep 0 vrep dc 0",
        "",
        "* pass device alone with its gate held, and a copy held off for the divider",
        f"vpb vin4 0 dc {vin!r}",
        f"vgb gb 0 dc {gate!r}",
        f"vob voutb 0 dc {vout!r}",
        "xpassb vin4 gb voutb fbdb 0 pass",
        f"vpc vin5 0 dc {vin!r}",
        f"voc voutc 0 dc {vout!r}",
        "xpassc vin5 vin5 voutc fbdc 0 pass",
        *(nodeset_lines(nodesets) if nodesets else [".nodeset v(vrep)=0.75 v(run)={vdd}"]),
        "",
        ".control",
        "set num_threads=1",
        SAVE,
        "op",
    ]
    if nodesets is None:
        lines += [f"print all > {folder}/block_nodes.txt", ".endc", ".end"]
        return "\n".join(lines).replace("{vddl}", repr(vddl)) + "\n"
    lines += [
        f"wrdata {folder}/block_op.txt i(vo1) i(vo2) i(vmain) i(vob) i(voc) i(vpb) v(fbdc) v(gate) v(vrep)",
        "alter vcode0 dc = {vddl}",
        "op",
        f"wrdata {folder}/block_code33.txt i(vo1)",
        "alter vcode0 dc = 0",
        f"alter vfba dc = {fba + 0.1!r}",
        "op",
        f"wrdata {folder}/block_high_fba.txt i(vo1)",
        f"alter vfba dc = {fba - 0.1!r}",
        "op",
        f"wrdata {folder}/block_low_fba.txt i(vo1)",
        f"alter vfba dc = {fba!r}",
        "alter vo2 dc = 0",
        "alter vholdon dc = 1",
        "op",
        f"wrdata {folder}/block_gate_vin.txt i(vstage)",
        f"alter vgatehold dc = {vin - FLOOR_VSG!r}",
        "op",
        f"wrdata {folder}/block_floor.txt i(vstage)",
        f"alter vgatehold dc = {vin!r}",
        "alter vholdon dc = 0",
        f"alter vo2 dc = {out1!r}",
    ]
    for name, sources in EXCITATIONS.items():
        lines += [f"alter {source} ac = 1" for source in sources]
        lines += ["ac dec 1 1 10meg", f"wrdata {folder}/ac_{name}.txt " + " ".join(PROBES)]
        lines += [f"alter {source} ac = 0" for source in sources]
    lines += [".endc", ".end"]
    return "\n".join(lines).replace("{vddl}", repr(vddl)) + "\n"


def run_blocks(header, netlist, folder, vddl, transistor):
    run_ngspice(block_deck(header, netlist, folder, vddl, transistor), folder, "blocks_settle")
    nodesets = node_voltages(folder, "block_nodes.txt")
    run_ngspice(block_deck(header, netlist, folder, vddl, transistor, nodesets), folder, "blocks")
    first = scalar_row(read(folder, "block_op.txt"))
    op = {
        "i_vo1": first["i(vo1)"], "i_vo2": first["i(vo2)"], "i_vmain": first["i(vmain)"],
        "i_vob": first["i(vob)"], "i_voc": first["i(voc)"], "i_vpb": first["i(vpb)"], "v_fbdc": first["v(fbdc)"],
        "v_gate": first["v(gate)"], "v_vrep": first["v(vrep)"],
        "code33_i_vo1": scalar_row(read(folder, "block_code33.txt"))["i(vo1)"],
        "high_fba_i_vo1": scalar_row(read(folder, "block_high_fba.txt"))["i(vo1)"],
        "low_fba_i_vo1": scalar_row(read(folder, "block_low_fba.txt"))["i(vo1)"],
        "gate_vin_i_vstage": scalar_row(read(folder, "block_gate_vin.txt"))["i(vstage)"],
        "floor_i_vstage": scalar_row(read(folder, "block_floor.txt"))["i(vstage)"],
    }
    tables = {name: read(folder, f"ac_{name}.txt") for name in EXCITATIONS}
    ac = {"vfba": tables["vfba"], "irep": tables["vfba"], "vgb": tables["vfba"], "voc": tables["vfba"],
          "vo1": tables["vo1"], "vob": tables["vo1"], "vo2": tables["vo2"], "vin": tables["vin"]}
    return op, ac


# model

def compile_model(folder):
    target = folder / "ldo.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise SimulationError(f"openvaf failed on {MODEL_SOURCE}")
    return target


def model_deck(osdi, parameters, vdd, vddl, iload, folder):
    card = " ".join(f"{name}={value!r}" for name, value in sorted(parameters.items()))
    lines = [
        "regulator model in run mode, supply rejection and loop gain",
        f".param vdd={vdd!r} vddl={vddl!r} iload={iload!r}",
        "",
        "* the fixture of the transistor benches, less the output capacitor that the model holds",
        "vsupply supply 0 dc {vdd} ac 0",
        "rsupply supply vin 0.5",
        "cin vin 0 1u",
        "vlogic logic 0 {vddl}",
        "rlogic logic vddl 1",
        "clogic vddl 0 1n",
        "vreference reference 0 dc 0.6 ac 0",
        "rreference reference ref 1k",
        "bload vout 0 i = {iload} * tanh(v(vout) / 0.05)",
        "",
        "* run mode, trim at mid code",
        "vlow low 0 0",
        "vhigh high 0 {vddl}",
        "nldo vin vddl 0 ref vout low low low high low low low low low out1 vrep dout regulator",
        f".model regulator ldo_model {card}",
        f".nodeset v(vout)=1.2 v(out1)={parameters['cs_vgs']!r}",
        "* the loop's gain makes the default voltage tolerance worth a millivolt at vout",
        ".options reltol=1e-6 vntol=1e-9",
        "",
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        SAVE,
        "op",
        f"wrdata {folder}/model_op.txt v(vin) v(vout) v(out1) v(vrep)",
        "alter vsupply ac = 1",
        "ac dec 50 1k 10meg",
        f"wrdata {folder}/model_psrr.txt v(vin) v(vout)",
        "alter vsupply ac = 0",
        "alter vreference ac = 1",
        "ac dec 50 1m 100meg",
        f"wrdata {folder}/model_loop.txt v(ref) v(vout)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_model(osdi, parameters, vdd, vddl, iload, folder, name="model"):
    run_ngspice(model_deck(osdi, parameters, vdd, vddl, iload, folder), folder, name)
    op = scalar_row(read(folder, "model_op.txt"))
    psrr = read(folder, "model_psrr.txt")
    loop_table = read(folder, "model_loop.txt")
    feedback = parameters["r_bot"] / (parameters["r_top"] + parameters["r_bot"])
    closed = loop_table["v(vout)"] / loop_table["v(ref)"]
    loop = extract.loop_from_closed(closed, feedback)
    margin, crossover = extract.phase_margin(loop_table["frequency"].real, loop)
    return {
        "vout": op["v(vout)"],
        "psrr_100k": extract.rejection_db(psrr, "v(vin)", "v(vout)", 1e5),
        "psrr_1meg": extract.rejection_db(psrr, "v(vin)", "v(vout)", 1e6),
        "pm_deg": margin,
        "fu_kHz": crossover / 1e3,
    }


def measure(header, netlist, folder, vdd, vddl, iload):
    """Transistor PSRR, block runs, parameters and the model's figures at one condition."""
    folder.mkdir(parents=True, exist_ok=True)
    transistor, figures = run_transistors(header, netlist, folder, iload)
    op, tables = run_blocks(header, netlist, folder, vddl, transistor)
    parameters, extras = extract.model_parameters(op, tables, transistor["vin"], transistor)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
    osdi = compile_model(folder)
    model = run_model(osdi, parameters, vdd, vddl, iload, folder)
    return {
        "transistor_psrr_100k_dB": figures["psrr_100k_db"],
        "model_psrr_100k_dB": model["psrr_100k"],
        "psrr_100k_error_dB": abs(model["psrr_100k"] - figures["psrr_100k_db"]),
        "transistor_psrr_1meg_dB": figures["psrr_1meg_db"],
        "model_psrr_1meg_dB": model["psrr_1meg"],
        "pm_deg": model["pm_deg"],
        "fu_kHz": model["fu_kHz"],
        "model_vout_V": model["vout"],
        "transistor_vout_V": transistor["vout"],
        "gm1_uS": parameters["gm1"] * 1e6,
        "rz_Mohm": parameters["rz"] / 1e6,
        "cz_pF": parameters["cz"] * 1e12,
        "c_out1_fF": parameters["c_out1"] * 1e15,
        "cs_gm_uS": parameters["cs_gm"] * 1e6,
        "load_g_uS": parameters["load_g"] * 1e6,
        "pass_gm_mS": parameters["pass_gm"] * 1e3,
        "pass_gds_uS": parameters["pass_gds"] * 1e6,
        "cgs_pF": parameters["cgs"] * 1e12,
        "cgd_pF": parameters["cgd"] * 1e12,
        "c_gate_pF": parameters["c_gate"] * 1e12,
        "mirror_ratio": extras["mirror_ratio"],
        "lsb_mV": parameters["lsb"] * 1e3,
        "vos_mV": parameters["vos"] * 1e3,
    }


def header_at(header, vdd, folder):
    """The corner's header with its supply moved to vdd."""
    text = Path(header).read_text()
    text, count = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd!r}", text)
    if count != 1:
        raise SimulationError(f"{header} does not set vdd exactly once")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return str(path)


SWEEP_SUPPLIES = [2.5, 3.0, 3.6]
SWEEP_LOADS = [4e-5, 1e-4, 1e-3, 1e-2]
SWEEP_COLUMNS = ["corner", "vdd_V", "iload_mA", "pm_deg", "fu_kHz", "model_psrr_100k_dB", "model_psrr_1meg_dB",
                 "transistor_psrr_100k_dB", "transistor_psrr_1meg_dB", "status"]


def sweep(folder, header, netlist, vddl, corner):
    """Every supply and load of the records at one corner; returns the number of points that failed."""
    rows = []
    for vdd in SWEEP_SUPPLIES:
        for iload in SWEEP_LOADS:
            point = folder / f"vdd_{vdd:g}_iload_{iload:g}"
            row = {"corner": corner, "vdd_V": f"{vdd:g}", "iload_mA": f"{iload * 1e3:g}"}
            try:
                figures = measure(header_at(header, vdd, point), netlist, point, vdd, vddl, iload)
                row.update({name: f"{figures[name]:.4g}" for name in SWEEP_COLUMNS[3:-1]})
                row["status"] = "measured"
            except (SimulationError, extract.MeasurementError) as error:
                row["status"] = f"failed: {error}".replace("\n", " ")
            print(" ".join(f"{key}={value}" for key, value in row.items()), file=sys.stderr)
            rows.append(row)
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=SWEEP_COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    return sum(row["status"] != "measured" for row in rows)


def collect(folders, out, note):
    """One record from the sweep.csv of each corner's run, failed points included."""
    rows = []
    for folder in folders:
        path = Path(folder) / "sweep.csv"
        if not path.exists():
            rows.append({"corner": Path(folder).name, "status": f"failed: no {path}"})
            continue
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != SWEEP_COLUMNS:
                raise SimulationError(f"{path} has columns {reader.fieldnames}")
            rows += list(reader)
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by model/model_bench.py --collect; {note}\n")
        writer = csv.DictWriter(handle, fieldnames=SWEEP_COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)
    failed = [row for row in rows if row["status"] != "measured"]
    print(f"{len(rows)} points, {len(failed)} failed")
    return len(failed)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDL"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iload", type=float, default=float(os.environ.get("SIGNOFF_ILOAD", "0.01")))
    parser.add_argument("--sweep", action="store_true", help="every supply and load of the records at this corner")
    parser.add_argument("--collect", nargs="+", metavar="FOLDER", help="sweep folders to gather into one record")
    parser.add_argument("--out", help="record written by --collect")
    parser.add_argument("--note", default="", help="comment naming the command that made the record")
    args = parser.parse_args(argv)

    try:
        if args.collect:
            if not args.out:
                parser.error("--collect needs --out")
            return 1 if collect(args.collect, args.out, args.note) else 0
        folder, header, netlist, vdd, vddl = environment()
        if args.sweep:
            failed = sweep(folder, header, netlist, vddl, os.environ.get("SIGNOFF_CORNER", ""))
            print(f"sweep_failures = {failed}")
            return 1 if failed else 0
        figures = measure(header, netlist, folder, vdd, vddl, args.iload)
    except (SimulationError, extract.MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
