"""Drift of the trimmed RC over temperature: the trim deck searches at the corner, and its code is then
loaded and verified at both ends of the temperature range. The co-simulated logic runs once a process,
so each temperature is its own ngspice run of the same deck, netlist and mismatch sample."""
import os
import re
import subprocess
import sys
from pathlib import Path

from . import bench, trim
from .waves import MeasurementError

DECK = Path("benches/trim.sp")
RUNS = [("", None), ("cold", -20), ("hot", 85)]
ERRORS = re.compile(r"^\s*(Error|Fatal)\b|Message: .*(failed to|cannot open|mismatched)|Timestep too small", re.M)


def flattened(path, root):
    """The deck's lines with its .include files read in, less its title and .end."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match and Path(match[1]).is_relative_to(root):
            lines += flattened(Path(match[1]), root)
        elif line.strip().lower() != ".end":
            lines.append(line)
    return lines


def simulate(folder, header, netlist, body, settings):
    folder.mkdir(parents=True, exist_ok=True)
    cards = [f".param {name}={value}" for name, value in settings.items() if name != "temp"]
    if settings.get("temp") is not None:
        cards.append(f".temp {settings['temp']}")
    deck = ["* trim drift", f".include {header}", f".include {netlist}", *body, *cards, ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        raise MeasurementError(f"{folder}/run.log: ngspice failed")
    return folder / "run.log"


def measure(folder, header, netlist, root):
    body = flattened(root / DECK, root)[1:]
    figures, code = {}, None
    for name, temp in RUNS:
        settings = {"temp": temp} if code is None else {"load": 1, "code": code, "temp": temp}
        log = simulate(folder / (name or "search"), header, netlist, body, settings)
        result = trim.measure(log.parent / "trim_waves.txt", log)
        code = result["code"] if code is None else code
        prefix = f"{name}_" if name else ""
        figures[f"{prefix}rc_error_pct"] = result["rc_error_pct"]
        figures[f"{prefix}trim_pass"] = result["trim_pass"]
        figures["cpu_s"] = figures.get("cpu_s", 0) + result["cpu_s"]
    figures["code"] = code
    return figures


def drift(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return measure(folder, header, netlist, Path.cwd())


def main():
    return bench.report("trim_drift", drift)


if __name__ == "__main__":
    sys.exit(main())
