"""Runs of the trim search with the RTL in d_cosim around the regulator model."""

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import search_check

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl/trim_sar.sv"
MODEL = ROOT / "model/ldo.va"
CIRCUIT = ROOT / "benches/logic/trim_cosim.inc"

# the typical corner's supplies, where the logic bench runs
VDD = 3.0
VDDL = 1.2
ILOAD = 1e-3
STOP = 16e-6

RTL_DELAY = 1e-9
HUNG_AFTER = 300

# enable as in the transistor benches, between the third rising and falling clock edges
ENABLE_AT = 2.6e-6
ENABLE_PHASES = 20

# gmin stepping may fail on the way to an operating point that source stepping then finds
STOPPED = re.compile(r"(?i)(\berror\b|timestep too small|source stepping failed|interrupted|aborted|"
                     r"cannot open|unrecognized parameter|d_cosim failed|not found)")


class RunError(RuntimeError):
    pass


def shown(path):
    """A path as the messages give it, from the project's root where it lies inside."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RunError(f"{name} is not installed")
    return path


def run_tool(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{Path(command[0]).name} failed (exit {result.returncode}), see {shown(log)}")
    return result.stdout


def compile_rtl(folder, sources=(RTL,)):
    image = Path(folder).resolve() / "trim_sar.vvp"
    run_tool([tool("iverilog"), "-g2012", "-o", image, *sources], Path(folder) / "iverilog.log")
    return image


def compile_model(folder, source=MODEL):
    if not Path(source).exists():
        raise RunError(f"{shown(source)} is missing")
    osdi = Path(folder).resolve() / "ldo.osdi"
    run_tool([tool("openvaf"), source, "-o", osdi], Path(folder) / "openvaf.log")
    if not osdi.exists():
        raise RunError(f"openvaf wrote no {shown(osdi)}")
    return osdi


def model_card(vos, trim, parameters):
    values = {**parameters, "vos": vos, "lsb": trim.lsb, "trim_zero": trim.zero}
    fields = " ".join(f"{name}={values[name]!r}" for name in sorted(values))
    return f".model ldo_trim ldo_model {fields}"


def deck(vos, trim, image, osdi, parameters, vdd, vddl, enable_at):
    vectors = " ".join(f"v({name})" for name in search_check.SIGNALS)
    return f"""trim search in co-simulation at vos = {vos:.6e} V
.param vdd={vdd!r} vddl={vddl!r} iload={ILOAD} enable_at={enable_at!r}
.include {CIRCUIT}
{model_card(vos, trim, parameters)}
.model sar_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay={RTL_DELAY!r}
.control
pre_osdi {osdi}
set num_threads=1
tran 2n {STOP} 0 10n
wrdata waves.txt {vectors}
.endc
.end
"""


def run_search(folder, vos, trim, image, osdi, parameters=None, vdd=VDD, vddl=VDDL, enable_at=ENABLE_AT,
               keep_waves=False):
    """One search; a stopped or incomplete run raises RunError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "search.sp").write_text(deck(vos, trim, image, osdi, parameters or {}, vdd, vddl, enable_at))
    waves = folder / "waves.txt"
    waves.unlink(missing_ok=True)
    # a search takes well under a second, so a run past the guard is taken as hung and fails
    try:
        result = subprocess.run([tool("ngspice"), "-b", "search.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=HUNG_AFTER)
    except subprocess.TimeoutExpired as error:
        (folder / "run.log").write_text(str(error.stdout or ""))
        raise RunError(f"ngspice still running after {HUNG_AFTER} s in {shown(folder)}, taken as hung") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RunError(f"ngspice exit {result.returncode} in {shown(folder)}")
    stop = STOPPED.search(log)
    if stop:
        raise RunError(f"ngspice reported '{stop.group(1)}' in {shown(folder / 'run.log')}")
    try:
        time, signals = search_check.read_wrdata(waves)
    except search_check.MeasureError as error:
        raise RunError(str(error)) from error

    # a sweep's waveforms run to gigabytes, and the deck remakes any one of them
    if not keep_waves:
        waves.unlink()
    if time[-1] < STOP * (1 - 1e-6):
        raise RunError(f"transient ended at {time[-1]:.3e} s in {shown(folder)}")
    try:
        return search_check.search_result(time, signals, vddl)
    except search_check.MeasureError as error:
        raise RunError(f"{shown(folder)}: {error}") from error


def sweep(folder, offsets, trim, image, osdi, jobs=2, parameters=None, vdd=VDD, vddl=VDDL, keep_going=False):
    """Every offset's search, at most jobs ngspice runs at once, in offset order.

    With keep_going a stopped run gives its RunError in place of a result.
    """
    folder = Path(folder)

    def one(index):
        try:
            return run_search(folder / f"run_{index:04d}", offsets[index], trim, image, osdi, parameters, vdd, vddl,
                              enable_time(index))
        except RunError as error:
            if keep_going:
                return error
            raise

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, range(len(offsets))))


def enable_time(index):
    """Enable moved over the clock period in 50 ns steps from run to run.

    Every phase keeps the enable ramp's corners 5 ns or more from the events that
    follow a clock edge (up to 25 ns after it, and 105 ns to 115 ns after the falling
    edge for the OUT1 reset), since an event within picoseconds of a corner can stop
    the transient.
    """
    return 2.28e-6 + (index * 7 % ENABLE_PHASES) * 50e-9


def offsets_lsb(count, below, above):
    """Offsets in LSB from below to above, each in the middle of its step."""
    step = (above - below) / count
    return [below + (index + 0.5) * step for index in range(count)]
