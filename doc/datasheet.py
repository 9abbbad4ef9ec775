"""HOKSA datasheet generator.

Reads a finished sign-off run (RUN/build/signoff/{hoksa,hoksa_ota,hoksa_bias}, the configurations
and locked limits in RUN/signoff, the cells in RUN/cells and the layouts in RUN/build/gds) and
writes doc/datasheet.md with its plots. It refuses to write anything when a folder, file, row,
section or figure that it needs is missing or cannot be read.
"""
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

CONFIGS = ("hoksa", "hoksa_ota", "hoksa_bias")
TOP = "hoksa"
DRAWN = ("hoksa_ota", "hoksa_bias")
CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot")

# Parts that a development run may lack, and the benches that belong to each
PARTS = ("model", "sequencer", "logic", "flow")
PART_OF_BENCH = {"model": "model", "logic": "logic", "flow": "flow"}
SEQUENCER_CELL = "hoksa_seq"

# Views of the command benches, whose figures come from no deck of cells
COMMAND_VIEWS = {"model": "model", "logic": "RTL (Icarus)", "flow": "flow"}

# Relative agreement of a figure read twice (a log and values.csv), and of one recomputed from
# printed samples (9 digits of volts leave about 5 of a difference of a tenth of a millivolt)
SAME = 1e-6
RECOMPUTED = 1e-3

# Noise contributions must add in power to the total within this fraction
NOISE_SUM = 0.01

EXTRACTED = re.compile(r"^\* (\S+), extracted by ", re.M)
# the finger netlists that layout/*.py write, as signoff copies them into a run's deck
FINGERS = re.compile(r"^\.subckt\s+(\w+)_fingers\b", re.M | re.I)
KIT_CELL_PREFIX = "sky130_fd_sc_hd__"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
WHERE = re.compile(r"^(?P<corner>\w+)(?P<changes>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    """A part of the run that is missing or cannot be read."""


class Port(NamedTuple):
    direction: str
    level: str
    function: str


# Top cell's ports, one description each; the check below holds it to the .subckt line
PORTS = {
    "VDD": Port("supply", "1.62 to 1.98 V", "analog and logic supply, shared with a buck converter"),
    "VSS": Port("ground", "0 V", "ground"),
    "VIN": Port("analog in", "0.4 to 1.2 V", "input, sampled when the sample phase ends at CLK's falling edge (source up to 1 kohm)"),
    "VCM": Port("analog in", "0.8 V", "signal ground from a buffered reference (up to 500 ohm), the held output's reset level"),
    "IBIAS": Port("current in", "5 uA into the pin", "bias reference current; steered to VSS while the bias is disabled"),
    "CLK": Port("digital in", "0 / VDD, 1 MHz, 50 %", "sample while high, hold while low; the sample is VIN at the aperture delay after the falling edge, and a hold longer than the longest hold given below drifts past 0.4 mV (Sampling instant, droop and clear pulses)"),
    "EN": Port("digital in", "0 / VDD", "enable: with RST_N high it starts the bias at once and the clock generator at the third rising CLK edge (the third or fourth for a release within 0.5 ns of a rising edge); low for at least 4 ns stops both at once, with or without a clock; a shorter low pulse after READY may clear RUN alone and let READY rise again for a fraction of a nanosecond (Clear pulses under the minimum)"),
    "RST_N": Port("digital in", "0 / VDD", "asynchronous reset of the sequencer, active low: low for at least 4 ns, it clears the bias enable, the clock generator's run and READY at once, and a shorter pulse may clear the run alone and let READY rise again for a moment; held low through the supply ramp"),
    "OUT": Port("analog out", "0.4 to 1.2 V", "held sample, unity gain around VCM, for the SAR ADC's 0.5 pF sampling capacitor"),
    "HOLD": Port("digital out", "0 / VDD", "high while the ADC may take the held sample (its switch's NMOS gate)"),
    "HOLDB": Port("digital out", "0 / VDD", "inverse of HOLD (the ADC switch's PMOS gate and its precharge)"),
    "READY": Port("digital out", "0 / VDD", "rises with the second hold phase after the clock generator starts: the held samples from then on are valid; falls two gates after EN or RST_N, at least 0.3 ns before HOLD falls, and never stays high while the clock generator is stopped after a pulse of the 4 ns minimum; it does not time the hold, and stays high while CLK is stopped"),
}
SEQUENCER_PORTS = ("RST_N", "READY")

# Bench conditions of every deck, as the architecture sets them
CONDITIONS = [
    ("VDD", "the corner's supply through 1 ohm; the psrr bench adds 20 mV tones at 10 and 730 kHz"),
    ("VIN", "bench source through 1 kohm, 10 ns edges"),
    ("VCM", "0.8 V through 500 ohm"),
    ("IBIAS", "5 uA from a kit PMOS cascode current source on the bench supply, as a host builds it (benches/adc_load.spice); the pin must stay 0.4 V under VDD"),
    ("CLK", "1 MHz, 50 %, 0 to VDD, 2 ns edges, through 100 ohm; every time is taken from CLK's falling 50 % crossing at the pin"),
    ("EN, RST_N", "RST_N low through the supply ramp, then EN high"),
    ("OUT load", "the ADC: a kit transmission gate closed by HOLD and HOLDB into a 0.5 pF cap_mim_m3_1, precharged during sample to the opposite full scale"),
]

ABOUT = (
    "HOKSA is a switched-capacitor sample-and-hold amplifier in SKY130 1.8 V devices. It samples a "
    "0.4 to 1.2 V rail or current-sense voltage of a power-management chip at 1 MHz and holds it for a "
    "10-bit SAR ADC, driving the ADC's 0.5 pF sampling capacitor. A full-scale step settles to 0.4 mV "
    "(half an LSB of 0.8 V) within 450 ns of the hold phase's start, from 1.62 to 1.98 V and -40 to "
    "125 C, with a buck converter on the supply. The signal path is a symmetrical cascode OTA with "
    "mirror current gain, closed around a bottom-plate-sampled network of MIM capacitors and "
    "low-threshold transmission gates, C_S = C_F = 1 pF, so the held output follows VIN with unity gain "
    "around VCM. Every block is a transistor-level netlist; the OTA and its bias are drawn and are "
    "simulated extracted in the whole-circuit runs."
)


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    about: str = ""

    @property
    def limit(self):
        bounds = ([f">= {self.low:g}"] if self.low is not None else []) + ([f"<= {self.high:g}"] if self.high is not None else [])
        return " and ".join(bounds)

    def outside(self, value):
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def worse(self, values):
        """The value nearest to failing: the largest for a max, the smallest for a min; with no limit,
        the largest in magnitude."""
        if self.high is None and self.low is None:
            return max(values, key=abs)
        if self.high is not None and self.low is None:
            return max(values)
        if self.low is not None and self.high is None:
            return min(values)
        middle = (self.low + self.high) / 2
        return max(values, key=lambda value: abs(value - middle))


@dataclass
class Value:
    row: str
    where: str
    corner: str
    changes: str
    value: float
    folders: list = field(default_factory=list)


@dataclass
class Config:
    name: str
    kind: str
    corners: dict
    rows: list
    benches: dict
    cells: list


# Readers

def need_file(path, what=""):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: no such file{' (' + what + ')' if what else ''}")
    return Path(path)


def need_folder(path, what=""):
    if not Path(path).is_dir():
        raise DatasheetError(f"{path}: no such folder{' (' + what + ')' if what else ''}")
    return Path(path)


def read_toml(path):
    try:
        return tomllib.loads(need_file(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(root, name):
    """Rows, corners and benches of signoff/NAME.toml and the limits file that it includes."""
    path = root / "signoff" / f"{name}.toml"
    data = read_toml(path)
    if "include" not in data:
        raise DatasheetError(f"{path}: no include of its locked limits file")
    limits = read_toml(root / data["include"])
    corners = {}
    for corner in limits.get("corner", []) + data.get("corner", []):
        corners[corner["name"]] = corner
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in it or in {data['include']}")
    rows = []
    for spec in limits.get("spec", []) + data.get("spec", []):
        try:
            bench, _ = spec["figure"].split(".", 1)
            rows.append(Row(spec["name"], bench, spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("stretch", False), spec.get("samples", 0), spec.get("statistic", ""),
                            spec.get("about", "")))
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: a [[spec]] row without a name or a BENCH.NAME figure: {spec}") from None
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row")
    benches = {bench["name"]: bench for bench in data.get("bench", [])}
    cells = list(data.get("library", {}).get("cells", []))
    return Config(name, limits.get("kind", data.get("kind", "")), corners, rows, benches, cells)


def read_values(path, rows, corners):
    """Every line of a run's values.csv, checked against the configuration's rows and corners."""
    need_file(path, "the run's table of figures")
    found = []
    with open(path, newline="") as handle:
        lines = csv.reader(handle)
        header = next(lines, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
        for number, record in enumerate(lines, 2):
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(record)} fields, not {len(VALUES_HEADER)}: {record}")
            name, where, word, unit, _ = record
            if name not in rows:
                raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
            try:
                value = float(word)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {word!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {word!r} is not finite")
            if unit != rows[name].unit:
                raise DatasheetError(f"{path}:{number}: unit {unit!r} of {name}, not {rows[name].unit!r}")
            match = WHERE.match(where)
            if not match or match["corner"] not in corners:
                raise DatasheetError(f"{path}:{number}: {where!r} names no corner of the configuration")
            found.append(Value(name, where, match["corner"], match["changes"].strip(), value))
    return found


def folder_name(point):
    """signoff's run folder for a point such as 'ff_hot temp=-40' or 'tt sample 3'."""
    return re.sub(r"[^\w.+-]", "_", point)


def run_folders(spec, bench, value):
    """The run folders behind one line of values.csv: one, or every sample of a statistic."""
    match = WHERE.match(value.where)
    base = match["corner"] + match["changes"]
    if match["statistic"]:
        count = int(match["count"])
        folders = [spec / bench / folder_name(f"{base} sample {k}") for k in range(1, count + 1)]
    else:
        folders = [spec / bench / folder_name(value.where)]
    for folder in folders:
        need_folder(folder, f"run of bench {bench} for {value.row} at {value.where}")
    return folders


ASSIGNMENT = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def read_figures(path, strict=False):
    """{name: [values]} of the 'name = number' lines of a log.

    strict: any other 'name = ...' line, such as a garbled number or a nan, is an error, for a
    log whose every such line is a figure (a command bench's).
    """
    figures = {}
    for number, line in enumerate(need_file(path).read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
        elif strict and ASSIGNMENT.match(line):
            raise DatasheetError(f"{path}:{number}: unparsed figure line {line.strip()!r}")
    return figures


def one_figure(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: no figure {name}")
    if len(set(figures[name])) != 1:
        raise DatasheetError(f"{where}: {name} printed with different values {figures[name]}")
    return figures[name][0]


def run_log(folder):
    """The log of a run: run.log of a deck, command.log of a command bench."""
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder}: no run.log or command.log")


def read_report(path):
    report = json.loads(need_file(path, "the run's report").read_text())
    for key in ("verdict", "checks", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def read_pending(path):
    """(key, reason) of each line of signoff/pending."""
    entries = []
    for number, line in enumerate(need_file(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason: {line!r}")
        entries.append((parts[0], parts[1].strip()))
    return entries


def read_ports(path, cell):
    """Ports of .subckt CELL, continuation lines included."""
    text = need_file(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    ports = [word for word in match[1].split() if "=" not in word]
    if not ports:
        raise DatasheetError(f"{path}: .subckt {cell} has no ports")
    return ports


def check_ports(ports, allowed=()):
    """(port, Port or None) for every port, in .subckt order; None marks a sequencer port not in this run."""
    missing = [port for port in ports if port not in PORTS]
    if missing:
        raise DatasheetError(f"ports {', '.join(missing)} of the top cell have no description in PORTS")
    extra = [port for port in PORTS if port not in ports and not ("sequencer" in allowed and port in SEQUENCER_PORTS)]
    if extra:
        raise DatasheetError(f"PORTS describes {', '.join(extra)}, which the top cell does not have")
    table = [(port, PORTS[port]) for port in ports]
    return table + [(port, None) for port in SEQUENCER_PORTS if port not in ports]


def top_blocks(path, cell):
    """Subcircuits instantiated by CELL, in order."""
    text = re.sub(r"\n\+", " ", need_file(path).read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text)
    if not body:
        raise DatasheetError(f"{path}: no .subckt {cell} ... .ends")
    blocks = [line.split()[-1] for line in body[0].splitlines() if re.match(r"(?i)x\S*\s", line)]
    if not blocks:
        raise DatasheetError(f"{path}: {cell} instantiates no block")
    return list(dict.fromkeys(blocks))


def title_of(path):
    """The title line of a cell's file, without its comment mark."""
    first = need_file(path).read_text().splitlines()[:1]
    if not first or not first[0].startswith("*") or not first[0].strip("* "):
        raise DatasheetError(f"{path}: no title line")
    return first[0].strip("* ").strip()


# The run

@dataclass
class Run:
    root: Path
    allowed: tuple
    configs: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    reports: dict = field(default_factory=dict)
    pending: list = field(default_factory=list)
    views: dict = field(default_factory=dict)

    def spec(self, name):
        return self.root / "build" / "signoff" / name / "spec"

    def view(self, folder):
        """Blocks simulated extracted in a run folder, from the headers of its cells.spice."""
        if folder not in self.views:
            cells = need_file(folder / "cells.spice", "the cells that signoff gave the run")
            found = set(EXTRACTED.findall(cells.read_text(errors="replace")))
            # Name the kit's standard cells apart: in a drawn block's configuration signoff extracts
            # the sequencer's cells from the kit's own layouts, while the wiring between them is the
            # flow's capacitance in cells/hoksa_seq.spice, so the sequencer is not extracted
            kit_cells = {cell for cell in found if cell.startswith(KIT_CELL_PREFIX)}
            blocks = sorted(found - kit_cells)
            view = " and ".join(blocks) + " extracted" if blocks else "schematic"
            if kit_cells:
                view += "; the sequencer's kit cells from the kit's layouts, with the flow's wire capacitance"
            # The stress and bias benches also simulate the layout scripts' finger netlists (each
            # finger's drawn sa and sb, no wiring), which signoff's extraction does not carry
            deck = folder / "run.sp"
            if deck.exists():
                for cell in sorted(set(FINGERS.findall(deck.read_text(errors="replace")))):
                    view += f"; {cell} as its layout's finger netlist with each finger's drawn sa and sb"
            self.views[folder] = view
        return self.views[folder]


def check_commit(root, commit):
    """The run's checkout is at the commit named, with its cells and configurations unchanged."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"--commit {commit!r} is not a commit hash")
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "diff", "--quiet", "HEAD", "--", "cells", "signoff"]).returncode
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{root}: not a git checkout, so the run's commit cannot be told") from None
    if not head.startswith(commit):
        raise DatasheetError(f"{root}: HEAD is {head[:12]}, not {commit}")
    if changed:
        raise DatasheetError(f"{root}: cells/ or signoff/ differ from commit {commit}")


def check_inputs(run, name, wanted):
    """Files that the datasheet reads are those that signoff hashed for the run."""
    inputs = run.reports[name]["inputs"]
    for path in wanted:
        if path not in inputs:
            raise DatasheetError(f"{name}/report.json: {path} is not among the run's inputs")
        digest = hashlib.sha256(need_file(run.root / path).read_bytes()).hexdigest()
        if digest != inputs[path]:
            raise DatasheetError(f"{run.root / path} differs from the file that the run used")


def load_run(root, allowed):
    run = Run(root, tuple(allowed))
    for name in CONFIGS:
        need_folder(run.root / "build" / "signoff" / name, f"the sign-off run of signoff/{name}.toml")
        config = read_config(root, name)
        run.configs[name] = config
        run.values[name] = read_values(run.spec(name) / "values.csv", {row.name: row for row in config.rows}, config.corners)
        need_file(run.spec(name) / "table.md", "signoff's table")
        run.reports[name] = read_report(run.root / "build" / "signoff" / name / "report.json")
    run.pending = read_pending(root / "signoff" / "pending")
    return run


# Sections

def fmt(value):
    return f"{value:.4g}"


def status_of(run, config, row):
    """(words, met or None, pending reason) of a row, as signoff judged it."""
    spec = run.reports[config.name]["checks"]["spec"]
    if row.stretch:
        for note in spec.get("notes", []):
            match = re.match(rf"stretch row {re.escape(row.name)}, ([^:]+):", note)
            if match:
                words = match[1].replace(" on the schematic", "")
                if words == "measured":
                    if row.limit:
                        raise DatasheetError(f"{config.name}/report.json: the stretch row {row.name} has a limit, "
                                             "but signoff calls it only measured")
                    return "measured (stretch, no limit)", None, ""
                return f"{words} (stretch)", words.startswith("met"), ""
        raise DatasheetError(f"{config.name}/report.json: no note on the stretch row {row.name}")
    for item in spec["items"]:
        if item["name"] == row.name:
            if item["status"] == "pass":
                return "met", True, ""
            reason = item.get("pending", "")
            return "missed, open (signoff/pending)" if reason else "missed", False, reason
    raise DatasheetError(f"{config.name}/report.json: no spec item {row.name}")


def value_view(run, config, row, folders):
    if "command" in config.benches.get(row.bench, {}):
        if row.bench not in COMMAND_VIEWS:
            raise DatasheetError(f"command bench {row.bench}: no view in COMMAND_VIEWS")
        view = COMMAND_VIEWS[row.bench]
        if row.bench == "model" and all((folder / "cells.spice").is_file() for folder in folders):
            view += "; transistors: " + " and ".join(sorted({run.view(folder) for folder in folders}))
        return view
    return " and ".join(sorted({run.view(folder) for folder in folders}))


def results_section(run, name):
    config = run.configs[name]
    corners = [corner for corner in CORNER_ORDER if corner in config.corners] + \
              [corner for corner in config.corners if corner not in CORNER_ORDER]
    lines = [f"### {name} (`signoff/{name}.toml`, verdict SIGNOFF {run.reports[name]['verdict']})", "",
             "| row | limit | unit | " + " | ".join(corners) + " | status | view |",
             "|---" * (len(corners) + 5) + "|"]
    by_row = {}
    for value in run.values[name]:
        by_row.setdefault(value.row, []).append(value)
    for row in config.rows:
        words, met, reason = status_of(run, config, row)
        label = row.name + (" (stretch)" if row.stretch else "")
        found = by_row.get(row.name, [])
        if not found:
            part = PART_OF_BENCH.get(row.bench)
            if met or not reason:
                raise DatasheetError(f"{name}: row {row.name} has no figure and is not in signoff/pending")
            if part not in run.allowed:
                raise DatasheetError(f"{name}: row {row.name} has no figure: the run lacks bench {row.bench}"
                                     + (f" (--allow-missing {part} for a draft)" if part else ""))
            lines.append(f"| {label} | {row.limit} | {row.unit} | " + " | ".join("-" for _ in corners)
                         + " | not in this run (signoff/pending) | - |")
            continue
        changes = sorted({value.changes for value in found if value.changes})
        if changes:
            label += " at " + ", ".join(changes)
        cells, views, flagged = {}, set(), 0
        for corner in corners:
            here = [value for value in found if value.corner == corner]
            if not here:
                continue
            for value in here:
                value.folders = run_folders(run.spec(name), row.bench, value)
                views.add(value_view(run, config, row, value.folders))
            worst = row.worse([value.value for value in here])
            text = fmt(worst)
            flagged += sum(row.outside(value.value) for value in here)
            if row.outside(worst):
                text = f"**{text}**"
            match = WHERE.match(here[0].where)
            if match["statistic"]:
                text += f" ({match['statistic']} of {match['count']})"
            elif len(here) > 1:
                text += f" (worst of {len(here)})"
            cells[corner] = text
        if met and flagged:
            raise DatasheetError(f"{name}: signoff calls {row.name} met, but {flagged} of its figures are outside {row.limit}")
        if met is False and row.stretch and not flagged:
            raise DatasheetError(f"{name}: signoff calls the stretch row {row.name} missed, but every figure is within {row.limit}")
        lines.append(f"| {label} | {row.limit} | {row.unit} | " + " | ".join(cells.get(corner, "-") for corner in corners)
                     + f" | {words} | {', '.join(sorted(views))} |")
    return lines + [""]


def blocks_section(run):
    top = run.root / "cells" / f"{TOP}.spice"
    blocks = top_blocks(top, TOP)
    extracted = set()
    for name in CONFIGS:
        for cells in run.spec(name).glob("*/*/cells.spice"):
            extracted.update(EXTRACTED.findall(cells.read_text(errors="replace")))
    lines = ["| block | file | what it is | view in this run |", "|---|---|---|---|"]
    for block in blocks:
        path = run.root / "cells" / f"{block}.spice"
        view = "drawn, simulated extracted" if block in extracted else "netlist"
        if block == SEQUENCER_CELL:
            view = "netlist of kit cells with the flow's wire capacitance, never extracted"
        title = title_of(path).removeprefix(block).strip()
        lines.append(f"| {block} | cells/{block}.spice | {title} | {view} |")
    if SEQUENCER_CELL not in blocks:
        if "sequencer" not in run.allowed:
            raise DatasheetError(f"{top}: no {SEQUENCER_CELL} instance (--allow-missing sequencer for a draft)")
        lines.append(f"| {SEQUENCER_CELL} | - | sequencer | not in this run |")
    return lines + [""]


def pins_section(run):
    ports = read_ports(run.root / "cells" / f"{TOP}.spice", TOP)
    lines = ["| pin | direction | level | function |", "|---|---|---|---|"]
    for port, about in check_ports(ports, run.allowed):
        if about is None:
            lines.append(f"| {port} | - | - | not in this run (the sequencer's pin) |")
        else:
            lines.append(f"| {port} | {about.direction} | {about.level} | {about.function} |")
    return lines + [""]


def conditions_section(run):
    config = run.configs[TOP]
    lines = ["| corner | process | VDD (V) | temperature (C) | resistors, capacitors |", "|---|---|---|---|---|"]
    for name, corner in config.corners.items():
        for key in ("process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"signoff/{TOP}.toml: corner {name} has no {key}")
        passives = f"{corner['res']}, {corner['cap']}" if "res" in corner else "nominal"
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    for other in CONFIGS[1:]:
        if run.configs[other].corners != config.corners:
            raise DatasheetError(f"signoff/{other}.toml runs corners other than signoff/{TOP}.toml's")
    crossings = sorted({f"{value.corner} {value.changes}" for value in run.values[TOP] if value.changes})
    lines += ["", "The drawn blocks' configurations run the same corners."]
    if crossings:
        lines += [f"Rows marked with a condition run at that corner with it changed: {', '.join(crossings)}."]
    lines += ["", "Every bench feeds the circuit as follows.", "", "| pin | bench condition |", "|---|---|"]
    lines += [f"| {pin} | {words} |" for pin, words in CONDITIONS]
    return lines + [""]


def corner_figures(run, name):
    """({corner: value}, view) of a row of the whole circuit's run, one value a corner."""
    config = run.configs[TOP]
    rows = {row.name: row for row in config.rows}
    if name not in rows:
        raise DatasheetError(f"signoff/{TOP}.toml: no row {name}")
    found = [value for value in run.values[TOP] if value.row == name and not value.changes]
    if not found:
        raise DatasheetError(f"{TOP}: row {name} has no figure in this run")
    figures, views = {}, set()
    for value in found:
        if value.corner in figures:
            raise DatasheetError(f"{TOP}: row {name} has two figures at {value.corner}")
        figures[value.corner] = value.value
        views.add(value_view(run, config, rows[name], run_folders(run.spec(TOP), rows[name].bench, value)))
    ordered = {corner: figures[corner] for corner in CORNER_ORDER if corner in figures}
    return ordered | {corner: value for corner, value in figures.items() if corner not in ordered}, ", ".join(sorted(views))


def spread(figures, unit, digits=3):
    """'a unit at c1 to b unit at c2' over the corners, the least first."""
    low = min(figures, key=figures.get)
    high = max(figures, key=figures.get)
    return f"{figures[low]:.{digits}g} {unit} ({low}) to {figures[high]:.{digits}g} {unit} ({high})"


def each(figures, unit, digits=3):
    return ", ".join(f"{value:.{digits}g} {unit} at {corner}" for corner, value in figures.items())


def timing_section(run, source):
    """The sampling instant, the droop with the clock stopped and clear pulses under the minimum,
    from the aperture, droop and seq_pulse benches of the run."""
    delay, delay_view = corner_figures(run, "aperture_delay")
    lag, _ = corner_figures(run, "aperture_p1e_lag")
    clock, _ = corner_figures(run, "aperture_clock_delay")
    droop, droop_view = corner_figures(run, "droop")
    hold, _ = corner_figures(run, "droop_hold_max")
    share, _ = corner_figures(run, "droop_gain_share")
    runt, runt_view = corner_figures(run, "seq_pulse_runt_width")
    runt_time, _ = corner_figures(run, "seq_pulse_runt_ready")
    s3, _ = corner_figures(run, "s3_ron")
    slowest = max(lag, key=lag.get)
    shortest = min(hold, key=hold.get)
    lines = [
        "### Sampling instant (aperture delay)", "",
        "The held sample equals VIN at the pin at the aperture delay after CLK's falling 50 % crossing at the "
        f"pin: {each(delay, 'ns')}, so {spread(delay, 'ns')} over the corners. A negative delay means that the "
        "sample is the input as it was before CLK fell. The bench reads it from a rising and a falling "
        "25 mV/us ramp through VCM, VIN driven through 1 kohm, so that offset and gain error cancel "
        f"({source}, aperture bench, {delay_view}).", "",
        "What sets it: the input network lags the input by "
        f"{spread(lag, 'ns')} at the instant that P1E falls and S3 opens (C_S charged through the source's "
        "1 kohm and S1, the current that C_S draws flowing through S3's on-resistance, and X following it "
        "through the OTA's Gm), and the clock generator's delay from CLK's fall to P1E's is "
        f"{spread(clock, 'ns')}: the aperture delay is that delay less the lag. The lag is longest at "
        f"{slowest}; S3's on-resistance at 0.8 V is {each(s3, 'kohm')} (switches bench). The lag grows with "
        "the source's impedance.", "",
        "### Holding with the clock stopped (droop)", "",
        f"With CLK held low the held output drifts by {each(droop, 'uV/us')} (the larger of the output's two "
        "ends), from the leakage of S3's and its dummies' junctions on X, which C_F integrates; at tt and "
        "ss_cold it is under 5 nV/us (design notes, Droop of the held output). OUT stays within 0.4 mV of "
        f"the value that a normal 500 ns hold gives for {each(hold, 'us')} from CLK's fall, so at most "
        f"{hold[shortest]:.3g} us ({shortest}). READY does not time the hold: it stays high while CLK is "
        "stopped, so a host that stops the clock for longer takes a sample that is off by more than 0.4 mV. "
        f"The drift's part that depends on the output level adds {each(share, '%', 2)} to the gain error "
        f"in a normal hold ({source}, droop bench, {droop_view}).", "",
        "### Clear pulses under the minimum", "",
        "EN or RST_N low for at least 4 ns clears BIAS_EN, RUN and READY together, with or without a clock. "
        "A shorter pulse after READY has risen can clear RUN and let READY rise again for a moment while RUN "
        "stays low: sweeping the EN and RST_N pulses from 0.1 to 4 ns, the widest pulse that does so is "
        f"{each(runt, 'ns', 2)}, and READY stays high with RUN low for at most {each(runt_time, 'ns', 2)} "
        f"({source}, seq_pulse bench, {runt_view}). The sweep steps each pin by 0.05 ns where runts occur, "
        "the two pins 0.025 ns apart, so it can read the widest such pulse up to 0.035 ns narrow and the "
        "longest runt up to 0.09 ns short (finer one-off sweeps in the design notes, Clear pulses under the "
        "minimum). A host's EN and RST_N pulses must meet the 4 ns minimum.", "",
    ]
    return lines


def model_section(run):
    config = run.configs[TOP]
    folder = run.spec(TOP) / "model"
    if "model" not in config.benches and not folder.is_dir():
        if "model" not in run.allowed:
            raise DatasheetError(f"{folder}: no model bench in this run (--allow-missing model for a draft)")
        reasons = [reason for key, reason in run.pending if key.split(":")[-1] == "model"]
        return ["Not in this run" + (f": {reasons[0]}" if reasons else "") + ".", ""]
    need_folder(folder, "the model bench's runs")
    runs = sorted((path for path in folder.iterdir() if path.is_dir()),
                  key=lambda path: (CORNER_ORDER.index(path.name) if path.name in CORNER_ORDER else len(CORNER_ORDER), path.name))
    if not runs:
        raise DatasheetError(f"{folder}: no run folder")
    figures = {}
    for path in runs:
        figures[path.name] = read_figures(run_log(path), strict=True)
        if (path / "post.log").is_file():
            for name, values in read_figures(path / "post.log", strict=True).items():
                figures[path.name].setdefault(name, []).extend(values)
        if not figures[path.name]:
            raise DatasheetError(f"{run_log(path)}: no figure printed")
    names = list(dict.fromkeys(name for found in figures.values() for name in found))
    for path in runs:
        missing = [name for name in names if name not in figures[path.name]]
        if missing:
            raise DatasheetError(f"{run_log(path)}: no figure {', '.join(missing)}, which another corner prints")
    views = sorted({run.view(path) for path in runs})
    lines = ["Figures printed by the model bench at each corner (model.NAME); the transistors' figures "
             f"are those that the bench prints beside the model's. View: model; transistors: {' and '.join(views)}.", "",
             "| figure | " + " | ".join(path.name for path in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    for name in names:
        cells = [" / ".join(fmt(value) for value in dict.fromkeys(figures[path.name][name])) for path in runs]
        lines.append(f"| model.{name} | " + " | ".join(cells) + " |")
    return lines + [""] + model_against_benches(run, {path.name: figures[path.name] for path in runs})


# The model's own figures beside the transistor benches' rows of the same quantity
MODEL_BESIDE = [("gain error", "gain_error_pct", ("gain_error",), "%"),
                ("offset sigma", "offset_sigma_mv", ("offset", "offset_hot"), "mV"),
                ("noise", "noise_uv", ("noise", "noise_every_corner"), "uV rms")]


def model_against_benches(run, figures):
    """Rows of the model's gain error, offset and noise against the benches' figures, corner by corner."""
    by_row = {}
    for value in run.values[TOP]:
        by_row.setdefault(value.row, {}).setdefault(value.corner, []).append(value.value)
    corners = [corner for corner in CORNER_ORDER if corner in figures]
    lines = ["The model's gain error, offset and noise beside the transistor benches' rows of the same "
             "quantity (model / transistors; a dash where the row does not run at that corner):", "",
             "| quantity | unit | " + " | ".join(corners) + " |", "|---" * (len(corners) + 2) + "|"]
    for label, name, rows, unit in MODEL_BESIDE:
        missing = [row for row in rows if row not in by_row]
        if missing:
            raise DatasheetError(f"no figure of row {', '.join(missing)} in the run, to set beside model.{name}")
        cells = []
        for corner in corners:
            model = figures[corner].get(name)
            if not model:
                raise DatasheetError(f"the model bench printed no {name} at {corner}")
            bench = next((by_row[row][corner] for row in rows if corner in by_row[row]), None)
            cells.append(f"{fmt(model[0])} / {fmt(max(bench))}" if bench else f"{fmt(model[0])} / -")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return lines + [""]


def areas_section(run, images):
    lines = ["| block | area (um2) | wiring capacitance (fF) | DRC | LVS | extraction | verdict |", "|---|---|---|---|---|---|---|"]
    for cell in DRAWN:
        report = run.reports[cell]
        figures = report["figures"]
        key = f"{cell}.area_um2"
        if key not in figures:
            raise DatasheetError(f"{cell}/report.json: no {key}")
        checks = []
        for check in ("drc", "lvs", "pex"):
            if check not in report["checks"]:
                raise DatasheetError(f"{cell}/report.json: no {check} check")
            checks.append(report["checks"][check]["status"])
        wiring = figures.get(f"{cell}.wiring_fF")
        lines.append(f"| {cell} | {float(figures[key]):.0f} | {fmt(float(wiring)) if wiring is not None else '-'} | "
                     + " | ".join(checks) + f" | SIGNOFF {report['verdict']} |")
    lines += [""] + [f"![{cell} layout]({image})" for cell, image in images] + [""]
    return lines


def pending_section(run):
    lines = ["| item | reason |", "|---|---|"]
    lines += [f"| {key} | {reason.replace('|', '/')} |" for key, reason in run.pending]
    return lines + [""] if run.pending else ["Nothing is pending.", ""]


# Plot data

def settle_data(run):
    """Corners and view of the settle runs; the traces themselves are read by plots.settle_plot."""
    config = run.configs[TOP]
    folders = [run.spec(TOP) / "settle" / corner for corner in config.corners]
    for folder in folders:
        need_folder(folder, "settle run")
        for edge in ("rise", "fall"):
            need_file(folder / f"settle_{edge}.dat", "settle waveform")
    views = sorted({run.view(folder) for folder in folders})
    return {name: corner["vdd"] for name, corner in config.corners.items()}, ", ".join(views)


def held_data(run):
    """{corner: (vin, held)} of the transfer runs, checked against the function row."""
    function = [row for row in run.configs[TOP].rows if row.figure == "transfer.error_mv" and not row.samples]
    if not function:
        raise DatasheetError("no row reads transfer.error_mv")
    values = {value.corner: value for value in run.values[TOP] if value.row == function[-1].name and not value.changes}
    held, views = {}, set()
    for corner in run.configs[TOP].corners:
        if corner not in values:
            raise DatasheetError(f"values.csv: no {function[-1].name} at {corner}")
        folder = need_folder(run.spec(TOP) / "transfer" / corner, "transfer run")
        figures = read_figures(folder / "post.log")
        vin, out = [], []
        for k in range(1, 1000):
            if f"held_{k}_v" not in figures:
                break
            vin.append(one_figure(figures, f"vin_{k}_v", folder / "post.log"))
            out.append(one_figure(figures, f"held_{k}_v", folder / "post.log"))
        if len(vin) < 2:
            raise DatasheetError(f"{folder / 'post.log'}: {len(vin)} held samples")
        worst = max(abs(a - b) for a, b in zip(out, vin)) * 1e3
        if abs(worst / values[corner].value - 1) > RECOMPUTED:
            raise DatasheetError(f"{folder}: held samples give {worst:.6g} mV, values.csv {values[corner].value:.6g} mV")
        held[corner] = (vin, out)
        views.add(run.view(folder))
    return held, ", ".join(sorted(views))


def noise_data(run):
    """{corner: {contribution: uV}} and the totals at the 125 C corners, from the noise runs."""
    config = run.configs[TOP]
    rows = [row for row in config.rows if row.bench == "noise" and not row.stretch]
    if not rows:
        raise DatasheetError("no binding row reads the noise bench")
    total_name = rows[0].figure.split(".", 1)[1]
    hot = [name for name, corner in config.corners.items() if corner["temp"] == 125]
    if not hot:
        raise DatasheetError("no 125 C corner")
    contributions, totals, views = {}, {}, set()
    for corner in hot:
        folder = need_folder(run.spec(TOP) / "noise" / corner, "noise run")
        logged = read_figures(run_log(folder))
        posted = read_figures(folder / "post.log") if (folder / "post.log").is_file() else {}
        source = posted if any(re.fullmatch(r"noise_\w+_uv", name) for name in posted) else logged
        total = one_figure({**logged, **posted}, total_name, folder)
        names = [name for name in source if re.fullmatch(r"noise_\w+_uv", name)]
        stems = [name[len("noise_"):-len("_uv")] for name in names]
        whole = {stem: one_figure(source, f"noise_{stem}_uv", folder) for stem in stems
                 if not any(stem != other and stem.startswith(other + "_") for other in stems)}
        if not whole:
            raise DatasheetError(f"{folder}: no noise_NAME_uv contribution printed")
        added = math.sqrt(sum(value ** 2 for value in whole.values()))
        if abs(added / total - 1) > NOISE_SUM:
            raise DatasheetError(f"{folder}: contributions {', '.join(whole)} add to {added:.2f} uV, not {total_name} {total:.2f} uV")
        recorded = [value.value for value in run.values[TOP] if value.row == rows[0].name and value.corner == corner and not value.changes]
        if len(recorded) != 1 or abs(recorded[0] / total - 1) > SAME:
            raise DatasheetError(f"{folder}: {total_name} {total:.6g} uV against values.csv {recorded}")
        contributions[corner] = dict(sorted(whole.items(), key=lambda item: -item[1]))
        totals[corner] = total
        views.add(run.view(folder))
    return contributions, totals, ", ".join(sorted(views))


def offset_data(run):
    """Each sample's offset at the typical corner, its sigma, and the other corners' sigma."""
    rows = [row for row in run.configs[TOP].rows if row.figure == "offset.offset_mv" and row.statistic == "sigma"]
    found = [value for value in run.values[TOP] if value.row in {row.name for row in rows}]
    typical = [value for value in found if value.corner == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"values.csv: {len(typical)} sigma rows of offset.offset_mv at tt, one expected")
    folders = run_folders(run.spec(TOP), "offset", typical[0])
    offsets = [one_figure(read_figures(folder / "post.log"), "offset_mv", folder / "post.log") for folder in folders]
    sigma = statistics.stdev(offsets)
    if abs(sigma / typical[0].value - 1) > RECOMPUTED:
        raise DatasheetError(f"{len(offsets)} samples give sigma {sigma:.6g} mV, values.csv {typical[0].value:.6g} mV")
    others = {value.corner: value.value for value in found if value.corner != "tt"}
    views = ", ".join(sorted({run.view(folder) for folder in folders}))
    return offsets, sigma, others, views


# Document

def write(run, arguments, out):
    """Read everything, then draw the plots and write the datasheet into out."""
    import plots
    import measure

    commit, date = arguments.commit, arguments.date
    source = f"signoff run of commit {commit}, {date}"
    missing = [part for part in PARTS if part in run.allowed]

    # Read every section before drawing anything
    sections = {
        "blocks": blocks_section(run),
        "pins": pins_section(run),
        "conditions": conditions_section(run),
        "results": [line for name in CONFIGS for line in results_section(run, name)],
        "model": model_section(run),
        "pending": pending_section(run),
        "timing": timing_section(run, source),
    }
    settle_corners, settle_view = settle_data(run)
    held, held_view = held_data(run)
    noise, noise_totals, noise_view = noise_data(run)
    offsets, sigma, hot_sigma, offset_view = offset_data(run)
    check_inputs(run, TOP, [f"cells/{TOP}.spice"] + [f"cells/{block}.spice" for block in top_blocks(run.root / "cells" / f"{TOP}.spice", TOP)])
    for cell in DRAWN:
        check_inputs(run, cell, [f"build/gds/{cell}.gds"])

    # Draw the plots
    try:
        plots.settle_plot(run.spec(TOP), out, settle_corners, f"{source}; {settle_view}")
    except measure.MeasureError as error:
        raise DatasheetError(f"settle plot: {error}") from None
    plots.held_error_plot(held, out, f"{source}; {held_view}")
    plots.noise_plot(noise, noise_totals, out, f"{source}; {noise_view}")
    plots.offset_plot(offsets, sigma, "tt", out, f"{source}; {offset_view}")
    images = []
    for cell in DRAWN:
        plots.layout_plot(run.root / "build" / "gds", out, cell)
        need_file(out / f"{cell}_layout.png", "layout picture")
        images.append((cell, f"{cell}_layout.png"))

    verdicts = ", ".join(f"signoff/{name}.toml SIGNOFF {run.reports[name]['verdict']}" for name in CONFIGS)
    command = f"python3 doc/datasheet.py --run RUN --commit {commit} --date {date}" + (
        f" --allow-missing {' '.join(missing)}" if missing else "")
    lines = [f"<!-- Generated by doc/datasheet.py (make datasheet): `{command}`. Do not edit by hand. -->", ""]
    if missing:
        lacking = ", ".join(missing[:-1]) + " or " + missing[-1] if len(missing) > 1 else missing[0]
        lines += [f"**DRAFT.** This datasheet comes from a run that has no {lacking}, so parts of it are "
                  "missing; it will be regenerated from the final run.", ""]
    lines += ["# HOKSA datasheet", "",
              f"Generated by `make datasheet` (doc/datasheet.py) from the signoff run on a clean clone of commit "
              f"{commit}, {date}: {verdicts}. Every figure below is that run's, and its view says whether it was "
              "simulated on the schematic, with the drawn blocks extracted from their layouts (capacitance only), "
              "or comes from the model, the RTL or the flow.", "",
              "## Description", "", ABOUT, "",
              "## Blocks", "", *sections["blocks"],
              "## Pins", "", f"Ports of `.subckt {TOP}` in cells/{TOP}.spice, in order.", "", *sections["pins"],
              "## Operating conditions", "",
              f"The corners of the locked limits file signoff/{TOP}.limits.toml.", "", *sections["conditions"],
              "## Results", "",
              "Each row is held at every corner listed, as signoff judged it. A cell gives the corner's figure, or "
              "the worst of several (samples), or the statistic named; a figure outside its limit is in bold. "
              "Stretch rows gate nothing. Rows that stand open are listed under Open items.", "",
              *sections["results"],
              "## Sampling instant, droop and clear pulses", "", *sections["timing"],
              "## Model against the transistors", "", *sections["model"],
              "## Drawn blocks", "",
              f"Areas and checks from the runs of signoff/{DRAWN[0]}.toml and signoff/{DRAWN[1]}.toml; "
              "the pictures are drawn from the run's build/gds.", "",
              *areas_section(run, images),
              "## Plots", "",
              "![settling at the corners](settle.png)", "",
              f"Settling of the full-scale rising and falling steps on the ADC capacitor at {', '.join(settle_corners)}, "
              f"from CLK's falling edge; the grey band is +-0.4 mV and the dashed line 450 ns ({source}, settle bench, "
              f"{settle_view}).", "",
              "![held-sample error over the input range](held_error.png)", "",
              f"Held OUT minus sampled VIN, 2 ns before HOLD falls, over the transfer bench's staircase at "
              f"{', '.join(held)} ({source}, transfer bench, {held_view}).", "",
              "![noise contributions](noise.png)", "",
              "Output noise contributions at " + ", ".join(f"{corner} (total {noise_totals[corner]:.1f} uV rms)" for corner in noise)
              + f", added in power. This is an estimate: .noise of the hold and sample configurations plus the "
              f"sampled kT/C, since ngspice has no periodic noise analysis ({source}, noise bench, {noise_view}).", "",
              "![offset histogram](offset.png)", "",
              f"Input-referred offset of {len(offsets)} fixed-seed mismatch samples at tt, sigma {sigma:.3f} mV (dashed, "
              "about the mean)" + (", and sigma " + ", ".join(f"{value:.3f} mV at {corner}" for corner, value in hot_sigma.items())
                                   + " with the same seeds" if hot_sigma else "")
              + f" ({source}, offset bench, {offset_view}).", "",
              "## Open items", "", "The rows of signoff/pending in the run's checkout, each with its reason.", "",
              *sections["pending"]]
    (out / "datasheet.md").write_text("\n".join(lines).rstrip("\n") + "\n")
    return [f"Figures from the signoff run on a clean clone of commit {commit}, {date} ({verdicts}). Generated by `make datasheet` "
            "(doc/datasheet.py) from that run, as doc/datasheet.md is; the view column says whether a figure "
            "was simulated on the schematic, with the drawn blocks extracted from their layouts (capacitance "
            "only), or comes from the model, the RTL or the flow.", "", *sections["results"]]


def replace_results(readme, block):
    """Put block between the README's RESULTS markers."""
    text = need_file(readme, "README").read_text()
    begin, end = "<!-- RESULTS BEGIN -->", "<!-- RESULTS END -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{readme}: no single pair of RESULTS markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    readme.write_text(head + begin + "\n\n" + "\n".join(block).rstrip("\n") + "\n\n" + end + tail)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=".", help="checkout whose build/signoff holds the finished run (default .)")
    parser.add_argument("--commit", required=True, help="commit of the clean clone that the run was made on")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--out", default=str(HERE), help="folder for datasheet.md and its plots (default doc/)")
    parser.add_argument("--readme", default=None, help="also write the results into this README's RESULTS block")
    parser.add_argument("--allow-missing", nargs="*", default=[], choices=PARTS,
                        help="parts that the run may lack while developing; the datasheet then says it is a draft")
    arguments = parser.parse_args()
    try:
        datetime.date.fromisoformat(arguments.date)
    except ValueError:
        sys.exit(f"datasheet: error: --date {arguments.date!r} is not YYYY-MM-DD")
    root, out = Path(arguments.run).resolve(), Path(arguments.out).resolve()
    try:
        need_folder(out)
        print(f"datasheet: checking {root} against commit {arguments.commit}", file=sys.stderr)
        check_commit(root, arguments.commit)
        print("datasheet: reading the sign-off runs", file=sys.stderr)
        run = load_run(root, arguments.allow_missing)
        with tempfile.TemporaryDirectory(prefix="datasheet", dir=out) as scratch:
            print("datasheet: writing the datasheet and its plots", file=sys.stderr)
            block = write(run, arguments, Path(scratch))
            for path in sorted(Path(scratch).iterdir()):
                os.replace(path, out / path.name)
                print(f"datasheet: wrote {out / path.name}", file=sys.stderr)
        if arguments.readme:
            replace_results(Path(arguments.readme).resolve(), block)
            print(f"datasheet: wrote the results of {arguments.readme}", file=sys.stderr)
    except DatasheetError as error:
        sys.exit(f"datasheet: error: {error}")


if __name__ == "__main__":
    main()
