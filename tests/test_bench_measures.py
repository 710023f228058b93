import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
EDGE = 1e-6
BAND = 1e-3


# deck text and runs

def control_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    start = text.index("\n.control\n")
    end = text.index("\n.endc\n", start)
    return text[start + 1:end + len("\n.endc")]


def stop_early(control, stop):
    shortened, count = re.subn(r"^(tran\s+\S+\s+)\S+", rf"\g<1>{stop}", control, count=1, flags=re.M)
    assert count == 1, "no tran line in the control block"
    return shortened


def run(tmp_path, netlist, control):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice must be installed"
    deck = tmp_path / "check.sp"
    deck.write_text(f"measure check with ideal sources\n{netlist}\n{control}\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def number(value):
    return f"{value:.12g}"


def edge(at, peak, settle, tau, length=EDGE):
    # linear to the peak over the edge, then one exponential to the settled offset
    end = at + length
    return (f"(time < {number(at)} ? 0 : time < {number(end)} ? {number(peak)} * (time - {number(at)}) / {number(length)}"
            f" : {number(settle)} + {number(peak - settle)} * exp(-(time - {number(end)}) / {number(tau)}))")


def window_average(amplitude, tau, start, stop):
    return amplitude * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))


# load step

LOAD_STEP = "vstep step 0 pwl(0 0 20u 0 21u 9.9m 220u 9.9m 221u 0)\n"
LOAD_FIGURES = ["rise_peak_mV", "fall_peak_mV", "peak_mV", "rise_recovery_us", "fall_recovery_us",
                "rise_tail_mV", "fall_tail_mV", "recovery_us"]
RECOVERY_FIGURES = LOAD_FIGURES[3:]


def load_netlist(rise_dip, rise_tau, fall_overshoot, fall_tau, shift, extra="0"):
    # the output drops by shift at the heavy load and returns to 1.2 V
    rise = edge(20e-6, -shift - rise_dip, -shift, rise_tau)
    fall = edge(220e-6, shift + fall_overshoot, shift, fall_tau)
    return LOAD_STEP + f"bout vout 0 v = 1.2 + {rise} + {fall} + {extra}\n"


def recovery_us(amplitude, tau):
    return (EDGE + tau * math.log(amplitude / BAND)) * 1e6


@pytest.mark.parametrize("rise_dip, rise_tau, fall_overshoot, fall_tau", [
    (9e-3, 8e-6, 7e-3, 12e-6),
    (5e-3, 20e-6, 12e-3, 4e-6),
], ids=["rise_peak_fall_recovery", "fall_peak_rise_recovery"])
def test_load_step_known_answer(tmp_path, rise_dip, rise_tau, fall_overshoot, fall_tau):
    shift = 0.4e-3
    figures = run(tmp_path, load_netlist(rise_dip, rise_tau, fall_overshoot, fall_tau, shift),
                  control_block("load_step.sp"))
    assert set(LOAD_FIGURES) <= set(figures), figures

    rise_peak = (rise_dip + shift) * 1e3
    fall_peak = (fall_overshoot + shift) * 1e3
    assert figures["rise_peak_mV"] == pytest.approx(rise_peak, rel=0.01)
    assert figures["fall_peak_mV"] == pytest.approx(fall_peak, rel=0.01)
    assert figures["peak_mV"] == pytest.approx(max(rise_peak, fall_peak), rel=0.01)

    # recovery to the time step of 0.25 us
    rise_recovery = recovery_us(rise_dip, rise_tau)
    fall_recovery = recovery_us(fall_overshoot, fall_tau)
    assert figures["rise_recovery_us"] == pytest.approx(rise_recovery, abs=0.3)
    assert figures["fall_recovery_us"] == pytest.approx(fall_recovery, abs=0.3)
    assert figures["recovery_us"] == pytest.approx(max(rise_recovery, fall_recovery), abs=0.3)
    assert figures["rise_tail_mV"] == pytest.approx(0, abs=0.01)
    assert figures["fall_tail_mV"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_load_step_slow_tail_is_fitted(tmp_path, side):
    shift = 0.4e-3
    amplitude, tau = 3e-3, 40e-6
    if side == "rise":
        netlist = load_netlist(amplitude, tau, 7e-3, 5e-6, shift)
    else:
        netlist = load_netlist(9e-3, 5e-6, amplitude, tau, shift)
    figures = run(tmp_path, netlist, control_block("load_step.sp"))

    # the last average (210-220 us or 410-420 us) lies 189-199 us after the end of the edge
    left = window_average(amplitude, tau, 189e-6, 199e-6) * 1e3
    sign = -1 if side == "rise" else 1
    assert figures[f"{side}_tail_mV"] == pytest.approx(sign * left, rel=0.05)
    assert figures[f"{side}_recovery_us"] == pytest.approx(recovery_us(amplitude, tau), abs=0.3)


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_load_step_growing_tail_prints_no_recovery(tmp_path, side):
    if side == "rise":
        drift = "(time > 21u && time < 220u ? -0.2m * (exp((time - 21u) / 60u) - 1) : 0)"
    else:
        drift = "(time > 221u ? 0.2m * (exp((time - 221u) / 60u) - 1) : 0)"
    figures = run(tmp_path, load_netlist(9e-3, 8e-6, 7e-3, 12e-6, 0.4e-3, drift), control_block("load_step.sp"))
    assert {"rise_peak_mV", "fall_peak_mV", "peak_mV"} <= set(figures), figures
    assert not set(RECOVERY_FIGURES) & set(figures), figures


@pytest.mark.parametrize("side, slope", [
    ("rise", 20),
    ("fall", 20),
    ("rise", 5),
])
def test_load_step_steady_drift_prints_no_recovery(tmp_path, side, slope):
    if side == "rise":
        drift = f"(time > 21u && time < 220u ? -{slope} * (time - 21u) : 0)"
    else:
        drift = f"(time > 221u ? {slope} * (time - 221u) : 0)"
    figures = run(tmp_path, load_netlist(9e-3, 8e-6, 7e-3, 12e-6, 0.4e-3, drift), control_block("load_step.sp"))
    assert {"rise_peak_mV", "fall_peak_mV", "peak_mV"} <= set(figures), figures
    assert not set(RECOVERY_FIGURES) & set(figures), figures


def test_load_step_small_dip_recovers_at_once(tmp_path):
    figures = run(tmp_path, load_netlist(0.5e-3, 8e-6, 7e-3, 12e-6, 0.2e-3), control_block("load_step.sp"))
    assert figures["rise_peak_mV"] == pytest.approx(0.7, rel=0.01)
    assert figures["rise_recovery_us"] == pytest.approx(0, abs=0.3)
    assert figures["recovery_us"] == pytest.approx(recovery_us(7e-3, 12e-6), abs=0.3)


def test_load_step_stopped_early_prints_nothing(tmp_path):
    # the copy stops at 300 us in place of 420 us, as a transient that aborted would
    control = stop_early(control_block("load_step.sp"), "300u")
    figures = run(tmp_path, load_netlist(9e-3, 8e-6, 7e-3, 12e-6, 0.4e-3), control)
    assert not figures, figures


# line step

LINE_FIGURES = ["up_mV", "down_mV", "excursion_mV", "line_mV"]


def line_netlist(up, down, line, tau=5e-6):
    # the output follows the supply by line and rings once at the end of each ramp
    ring_up = edge(20e-6, up, 0, tau, 10e-6)
    ring_down = edge(130e-6, -down, 0, tau, 10e-6)
    return ("vsupply vin 0 pwl(0 2.5 1u 2.5)\n"
            f"bout vout 0 v = 1.2 + {number(line)} * (v(vin) - 2.5) / 1.1 + {ring_up} + {ring_down}\n")


@pytest.mark.parametrize("up, down, line", [
    (6e-3, 4e-3, 0.5e-3),
    (3e-3, 8e-3, -0.4e-3),
], ids=["up_worse", "down_worse"])
def test_line_step_known_answer(tmp_path, up, down, line):
    figures = run(tmp_path, line_netlist(up, down, line), control_block("line_step.sp"))
    assert set(LINE_FIGURES) <= set(figures), figures

    # the supply is high at the first peak and back at 2.5 V at the second
    up_mV = (up + line) * 1e3
    down_mV = down * 1e3
    assert figures["up_mV"] == pytest.approx(up_mV, rel=0.01)
    assert figures["down_mV"] == pytest.approx(down_mV, rel=0.01)
    assert figures["excursion_mV"] == pytest.approx(max(up_mV, down_mV), rel=0.01)
    assert figures["line_mV"] == pytest.approx(line * 1e3, rel=0.01)


def test_line_step_flat_output_gives_zero(tmp_path):
    figures = run(tmp_path, "vsupply vin 0 pwl(0 2.5 1u 2.5)\nbout vout 0 v = 1.2\n", control_block("line_step.sp"))
    assert set(LINE_FIGURES) <= set(figures), figures
    for name in LINE_FIGURES:
        assert figures[name] == pytest.approx(0, abs=1e-6), name


def test_line_step_stopped_early_prints_nothing(tmp_path):
    # the copy stops at 200 us in place of 240 us
    control = stop_early(control_block("line_step.sp"), "200u")
    figures = run(tmp_path, line_netlist(6e-3, 4e-3, 0.5e-3), control)
    assert not figures, figures


# start-up tail

# the core and its ota are subcircuits, so v(xcore.xota.a) exists as in the deck
STARTUP = """vsupply vin 0 pwl(0 0 1u 3.3)
vclock clk 0 pulse(0 1.2 0.25u 5n 5n 0.495u 1u 16)
venable en 0 pwl(0 0 2.6u 0 2.605u 1.2)
vready ready 0 pwl(0 0 10u 0 10.005u 1.2)
vtrim0 trim0 0 1.2
vtrim1 trim1 0 0
vtrim2 trim2 0 1.2
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 1.2
xcore vin core
.subckt core vin
xota vin ota
.ends
.subckt ota vin
va a 0 pwl(0 0 1u 0 2u 3.3)
.ends
"""
TAIL_FIGURES = ["tail_tau_us", "tail_mV", "settled_error_mV"]


def startup_netlist(output):
    return STARTUP + f"bout vout 0 v = {output}\n"


@pytest.mark.parametrize("amplitude, error", [(6e-3, 1.5e-3), (-6e-3, -2e-3)], ids=["falling", "rising"])
def test_startup_tail_known_answer(tmp_path, amplitude, error):
    tau = 50e-6
    output = f"{number(1.2 + error)} + {number(amplitude)} * exp(-(time - 100u) / {number(tau)})"
    figures = run(tmp_path, startup_netlist(output), control_block("startup.inc"))
    assert set(TAIL_FIGURES) <= set(figures), figures

    # tail left in the last average, 240-250 us
    left = abs(window_average(amplitude, tau, 140e-6, 150e-6)) * 1e3
    assert figures["tail_tau_us"] == pytest.approx(tau * 1e6, rel=0.03)
    assert figures["tail_mV"] == pytest.approx(left, rel=0.03)
    assert figures["settled_error_mV"] == pytest.approx(abs(error) * 1e3, rel=0.03)


def test_startup_flat_output_has_no_tail(tmp_path):
    figures = run(tmp_path, startup_netlist("1.2015"), control_block("startup.inc"))
    assert "tail_tau_us" not in figures, figures
    assert figures["tail_mV"] == pytest.approx(0, abs=1e-6)
    assert figures["settled_error_mV"] == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("first, last, tail, error", [
    (1e-3, 0.3e-3, 1.0, 0.3),
    (0.3e-3, 1e-3, 1.0, 1.0),
], ids=["first_step_larger", "second_step_larger"])
def test_startup_uneven_output_gives_the_larger_step(tmp_path, first, last, tail, error):
    # 140-150 us at first, 190-200 us at 1.2 V, 240-250 us at last
    output = f"1.2 + (time < 170u ? {number(first)} : time < 220u ? 0 : {number(last)})"
    figures = run(tmp_path, startup_netlist(output), control_block("startup.inc"))
    assert "tail_tau_us" not in figures, figures
    assert figures["tail_mV"] == pytest.approx(tail, rel=0.01)
    assert figures["settled_error_mV"] == pytest.approx(error, rel=0.01)


@pytest.mark.parametrize("output", [
    "1.2 + 20 * time",
    "1.2 + 3 * time",
    "1.2 + 0.2m * exp(time / 60u)",
], ids=["ramp", "ramp_at_roundoff", "growing"])
def test_startup_drift_prints_no_tail(tmp_path, output):
    figures = run(tmp_path, startup_netlist(output), control_block("startup.inc"))
    assert "trim_code" in figures, figures
    assert not set(TAIL_FIGURES) & set(figures), figures


def test_startup_stopped_early_prints_nothing(tmp_path):
    # the copy stops at 200 us in place of 250 us
    control = stop_early(control_block("startup.inc"), "200u")
    figures = run(tmp_path, startup_netlist("1.2 + 6m * exp(-(time - 100u) / 50u)"), control)
    assert not figures, figures


# short circuit

def short_netlist(level, current, recovered):
    # output at level before the short, 30 mV while shorted, back to recovered with a 20 us tail
    vout = (f"(time < 20u ? {number(level)} : time < 121u ? 0.03"
            f" : {number(recovered)} - {number(recovered - 0.03)} * exp(-(time - 121u) / 20u))")
    supplied = f"(time < 20u ? 10m : time < 121u ? {number(current)} : 10m)"
    return f"bout vout 0 v = {vout}\nvsense pin vout 0\nbsupply 0 pin i = {supplied}\n"


def test_short_circuit_known_answer(tmp_path):
    figures = run(tmp_path, short_netlist(1.2003, 0.025, 1.2003), control_block("short_circuit.sp"))
    assert figures["short_circuit_mA"] == pytest.approx(25, rel=1e-3)
    assert figures["shorted_mV"] == pytest.approx(30, rel=1e-3)
    # 200 us after the release the rising tail is still exp(-10) of 1.17 V below, 53 uV
    assert figures["recovered_error_mV"] == pytest.approx(0.3 - 1170 * math.exp(-199e-6 / 20e-6), abs=0.01)
    assert figures["shift_mV"] == pytest.approx(1170 * math.exp(-199e-6 / 20e-6), abs=0.01)


def test_short_circuit_stopped_early_prints_nothing(tmp_path):
    control = stop_early(control_block("short_circuit.sp"), "300u")
    figures = run(tmp_path, short_netlist(1.2003, 0.025, 1.2003), control)
    assert not figures, figures
