import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/logic_xspice.py"
NETLIST = ROOT / "build/rtl/trim_sar.spice"


def design(cells):
    return {"modules": {"top": {
        "ports": {
            "clk": {"direction": "input", "bits": [2]},
            "rst_n": {"direction": "input", "bits": [3]},
            "q": {"direction": "output", "bits": [4, 5]},
        },
        "cells": cells,
        "netnames": {"state": {"hide_name": 0, "bits": [6]}},
    }}}


FLOP = {"type": "$_DFF_NN0_", "connections": {"C": [2], "D": [6], "R": [3], "Q": [4]}}
GATE = {"type": "$_ANDNOT_", "connections": {"A": [4], "B": [3], "Y": [6]}}


def convert(tmp_path, netlist_text):
    netlist = tmp_path / "top.json"
    out = tmp_path / "top.spice"
    netlist.write_text(netlist_text)
    run = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "--top", "top", "--out", str(out)],
                         capture_output=True, text=True)
    return run, out


def test_known_answer(tmp_path):
    run, out = convert(tmp_path, json.dumps(design({"b": GATE, "a": FLOP})))
    assert run.returncode == 0, run.stderr
    lines = [line for line in out.read_text().splitlines() if not line.startswith("*") and not line.startswith(".model")]
    assert lines == [
        ".subckt top VSS clk rst_n q1 q0",
        "abridge_in [%vd(clk VSS) %vd(rst_n VSS)] [clk_d rst_n_d] logic_in",
        "abridge_out [q1_d q0_d] [%vd(q1 VSS) %vd(q0 VSS)] logic_out",
        "a0 state_d ~clk_d NULL ~rst_n_d q0_d NULL logic_dff",
        "a1 [q0_d ~rst_n_d] state_d logic_and",
        ".ends top",
    ]


def test_constant_gets_a_driver(tmp_path):
    flop = {"type": "$_DFF_NN1_", "connections": {"C": [2], "D": ["1"], "R": [3], "Q": [4]}}
    run, out = convert(tmp_path, json.dumps(design({"a": flop})))
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert "a0 logic_1 ~clk_d ~rst_n_d NULL q0_d NULL logic_dff" in text
    assert "ahigh logic_1 logic_high" in text


def test_unknown_gate_fails(tmp_path):
    mux = {"type": "$_MUX_", "connections": {"A": [2], "B": [3], "S": [4], "Y": [6]}}
    run, out = convert(tmp_path, json.dumps(design({"a": mux})))
    assert run.returncode != 0
    assert "$_MUX_" in run.stderr
    assert not out.exists()


def test_undefined_bit_fails(tmp_path):
    gate = {"type": "$_AND_", "connections": {"A": ["x"], "B": [3], "Y": [6]}}
    run, out = convert(tmp_path, json.dumps(design({"a": gate})))
    assert run.returncode != 0
    assert not out.exists()


def test_unconnected_pin_fails(tmp_path):
    flop = {"type": "$_DFF_NN0_", "connections": {"C": [2], "D": [6], "Q": [4]}}
    run, out = convert(tmp_path, json.dumps(design({"a": flop})))
    assert run.returncode != 0
    assert "R" in run.stderr


def test_garbled_netlist_fails(tmp_path):
    run, out = convert(tmp_path, json.dumps(design({"a": FLOP}))[:-40])
    assert run.returncode != 0
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.json"), "--top", "top",
                          "--out", str(tmp_path / "top.spice")], capture_output=True, text=True)
    assert run.returncode != 0


SEARCH = """search of the synthesised logic against an ideal comparator
.include {netlist}
.param vddl=1.2 offset={offset}
vdd vddl 0 {{vddl}}
vclk clk 0 pulse(0 {{vddl}} 0.25u 5n 5n 495n 1u)
ven en 0 pwl(0 0 2.6u 0 2.605u {{vddl}})
xsar 0 clk en dout cal half trim5 trim4 trim3 trim2 trim1 trim0 ready trim_sar
* the trial code less half an lsb while half is set, against the offset in lsb
bcode code 0 v = 32 * (v(trim5) > 0.6) + 16 * (v(trim4) > 0.6) + 8 * (v(trim3) > 0.6) + 4 * (v(trim2) > 0.6)
+ + 2 * (v(trim1) > 0.6) + (v(trim0) > 0.6) - 0.5 * (v(half) > 0.6)
bdout dout 0 v = {{vddl}} * (v(code) > {{offset}})
.control
tran 10n 14u
let last = length(time) - 1
let found = v(code)[last]
let done = v(ready)[last]
echo "found = $&found"
echo "ready = $&done"
.endc
.end
"""


@pytest.mark.parametrize("offset, expected", [(13.3, 13), (13.7, 14), (0.2, 0), (62.8, 63), (31.5, 32)])
def test_search_rounds(tmp_path, offset, expected):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice must be installed"
    assert NETLIST.exists(), "make rtl must run first"
    deck = tmp_path / "search.sp"
    deck.write_text(SEARCH.format(netlist=NETLIST, offset=offset))
    run = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert "found" in figures and "ready" in figures, run.stdout + run.stderr
    assert float(figures["ready"]) > 0.6
    assert round(float(figures["found"])) == expected
