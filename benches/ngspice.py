"""ngspice runs for the benches"""

import os
import pathlib
import re
import resource
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice reports trouble in many shapes; any of these voids a run
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"could not be simulated",
        r"op failed",
        r"too many iterations",
        r"no such vector",
        r"\bfailed!",
        r"cannot open",
        r"could not find",
        r"unknown subckt",
        r"unknown model",
        r"is not available or has zero length",
        r"no DC path",
    )
]

CORNER_KEYS = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
CORNER_PARAMETERS = ("RSCALE", "CSCALE", "CWIRE", "SIGVT", "MCRUNS")


def corner(environ=None):
    """Return the corner that signoff gives a command bench, from its environment."""
    environ = os.environ if environ is None else environ
    missing = [key for key in CORNER_KEYS if not environ.get("SIGNOFF_" + key)]
    if missing:
        raise SimulationError("signoff environment lacks " + ", ".join("SIGNOFF_" + key for key in missing))
    settings = {
        "name": environ["SIGNOFF_CORNER"],
        "process": environ["SIGNOFF_PROCESS"],
        "vdd": float(environ["SIGNOFF_VDD"]),
        "temp": float(environ["SIGNOFF_TEMP"]),
        "dir": pathlib.Path(environ["SIGNOFF_DIR"]),
        "header": pathlib.Path(environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(environ["SIGNOFF_NETLIST"]),
    }
    for key in CORNER_PARAMETERS:
        value = environ.get("SIGNOFF_" + key)
        if value is None or value == "":
            raise SimulationError("signoff environment lacks SIGNOFF_" + key)
        settings[key.lower()] = float(value)
    settings["mcruns"] = int(settings["mcruns"])
    return settings


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk_root, "asap7/models/osdi/bsimcmg.osdi")
    if not osdi.is_file():
        raise SimulationError(f"missing {osdi}")
    return f"set num_threads=1\nosdi {osdi}\n"


DEVICE_LINE = re.compile(r"^(N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+)(.*)$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
OFFSET_PARAMETER = re.compile(r"\b(dvt\w*)\s*=", re.IGNORECASE)

# Junction areas per fin
# The kit's model cards carry no junction section, so a FinFET has source and drain junction
# capacitance only where its instance gives asej, adej, psej and pdej. One fin's source or drain
# is taken as a fin pitch (27 nm) by the 16 nm of diffusion between gate and contact, with two
# fin pitches of sidewall. Own cells write nfin times these; the kit cells get them here.
FIN_AREA = 4.4e-16
FIN_PERIMETER = 54e-9
JUNCTION_PARAMETERS = f".param fin_area={FIN_AREA:g} fin_perimeter={FIN_PERIMETER:g}"
NFIN = re.compile(r"\bnfin\s*=\s*(\d+)", re.IGNORECASE)


def logical_lines(netlist):
    """Lines of a netlist with '+' continuations joined to the line they continue."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def with_junctions(netlist):
    """The junction parameters, then the netlist with junction areas on every FinFET that lacks them."""
    out = [JUNCTION_PARAMETERS]
    for line in logical_lines(netlist):
        match = DEVICE_LINE.match(line)
        if match and "adej" not in line.lower():
            fins = NFIN.search(line)
            if not fins:
                raise SimulationError(f"a FinFET without nfin: {line.strip()}")
            count = int(fins.group(1))
            areas = (f" asej={{{count}*fin_area}} adej={{{count}*fin_area}}"
                     f" psej={{{count}*fin_perimeter}} pdej={{{count}*fin_perimeter}}")
            line = line[:fins.end()] + areas + line[fins.end():]
        out.append(line)
    return "\n".join(out) + "\n"


def offset_parameters(netlist):
    """Threshold-offset parameters (dvt...) that each subcircuit declares, by its lower-case name."""
    declared = {}
    for line in logical_lines(netlist):
        match = SUBCKT_LINE.match(line)
        if match:
            declared[match.group(1).lower()] = OFFSET_PARAMETER.findall(match.group(2))
    return declared


def instance_subckt(line):
    """Subcircuit name of an X line: its last token that is not a parameter or a comment."""
    tokens = line.split("$")[0].split()
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower() if names else ""


def with_mismatch(netlist, sigma, seed):
    """Add a threshold offset drawn with sigma (V) to every FinFET of a netlist, from a fixed seed.

    A FinFET that takes its offset from a parameter of its subcircuit gets it on each instance line
    of that subcircuit instead, so that every instance draws its own.
    """
    generator = np.random.default_rng(seed)
    declared = offset_parameters(netlist)
    out = []
    count = 0
    for line in logical_lines(netlist):
        match = DEVICE_LINE.match(line)
        if match and "delvtrand" not in line.lower():
            offset = generator.normal(0.0, sigma)
            line = f"{match.group(1)} delvtrand={offset:.6g}{match.group(2)}"
            count += 1
        elif line[:1] in ("X", "x") and declared.get(instance_subckt(line)):
            head, _, comment = line.partition("$")
            given = {name.lower() for name in OFFSET_PARAMETER.findall(head)}
            draws = []
            for name in declared[instance_subckt(line)]:
                if name.lower() not in given:
                    draws.append(f"{name}={generator.normal(0.0, sigma):.6g}")
                    count += 1
            line = head.rstrip() + (" " + " ".join(draws) if draws else "") + (" $" + comment if comment else "")
        out.append(line)
    if count == 0:
        raise SimulationError("no FinFET found to draw mismatch on")
    return "\n".join(out) + "\n", count


def bench_corner(environ=None):
    """The corner, with a netlist in its run folder that gives the kit cells' FinFETs junction areas."""
    settings = corner(environ)
    settings["dir"].mkdir(parents=True, exist_ok=True)
    prepared = settings["dir"] / "cells_junctions.spice"
    prepared.write_text(with_junctions(settings["netlist"].read_text()))
    settings["netlist"] = prepared
    return settings


def run(deck, workdir, name, allowed=(), echo=None):
    """Run one deck in batch mode and return its log text; raise on any sign of failure.

    Lines matching a pattern in allowed are left to the caller to judge. Lines matching echo are
    printed as the simulator writes them, so that a long run shows its progress.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit_text())
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    echo = re.compile(echo) if isinstance(echo, str) else echo
    print(f"ngspice {deck_path}", flush=True)
    lines = []
    with open(log_path, "w") as log, subprocess.Popen(
        ["ngspice", "-b", deck_path.name],
        cwd=workdir,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        env=environment,
    ) as process:
        for line in process.stdout:
            lines.append(line)
            log.write(line)
            if echo is not None and echo.search(line):
                print(line.rstrip(), flush=True)
        returncode = process.wait()
    text = "".join(lines)
    check_log(text, returncode, log_path, allowed)
    return text


def check_log(text, returncode, where="ngspice", allowed=()):
    """Raise on the first failure line of a log, then on a non-zero exit."""
    allowed = [re.compile(pattern) for pattern in allowed]
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in allowed):
            continue
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{where}: {line.strip()}")
    if "unknown model type" in text.lower():
        raise SimulationError(f"{where}: a device model was not loaded")
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """Parse 'name = number' lines of a log; a later line overrides an earlier one."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, names):
    """Read a wrdata file written with the vectors in names; return time and a dict of columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    columns = {}
    for index, name in enumerate(names):
        if not np.array_equal(data[:, 2 * index], time):
            raise SimulationError(f"{path}: vector {name} has its own time axis")
        columns[name] = data[:, 2 * index + 1]
    return time, columns


def cpu_minutes():
    """CPU time of this process and the simulators it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    return seconds / 60.0


KIT_LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"


def kit_cells(names, netlist_text=""):
    """Kit cells with their parasitic parts and junction areas, in the form ngspice reads (N devices, no W),
    less those that netlist_text already defines.

    Benches under signoff get their kit cells by listing them; checks outside signoff take them here.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    library = pathlib.Path(pdk_root, KIT_LIBRARY)
    if not library.is_file():
        raise SimulationError(f"missing {library}")
    text = library.read_text()
    blocks = {
        match.group(1): match.group(0)
        for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*", text, re.M | re.S | re.I)
    }
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I)}
    wanted = []

    def visit(name):
        if name in wanted or name.lower() in defined:
            return
        if name not in blocks:
            raise SimulationError(f"kit cell {name} not found in {library}")
        wanted.append(name)
        for line in re.sub(r"\n\+", " ", blocks[name]).splitlines():
            if line[:1].lower() == "x":
                for token in reversed(line.split()):
                    if token in blocks:
                        visit(token)
                        break

    for name in names:
        visit(name)
    out = []
    for name in reversed(wanted):
        for line in blocks[name].splitlines():
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s+W=\S+", "", line, flags=re.I)
            out.append(line)
    return with_junctions("\n".join(out))
