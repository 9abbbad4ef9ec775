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

# Parts that a development run may lack, and the benches that belong to each: gain is the
# gain-programmable version (the GAIN pins, the rows at gain 4, the gain bench's runs at gain 4),
# modes the bench of gain changes on the whole circuit
PARTS = ("model", "sequencer", "logic", "flow", "modes", "gain")
PART_OF_BENCH = {"model": "model", "logic": "logic", "flow": "flow", "modes": "modes"}
PART_WORDS = {"modes": "modes bench", "gain": "gain select"}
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
    "VIN": Port("analog in", "0.4 to 1.2 V at gain 1, 0.6 to 1.0 V at gain 2, 0.7 to 0.9 V at gain 4 (VCM +- 0.4 V / G)", "input, sampled when the sample phase ends at CLK's falling edge (source up to 1 kohm); outside its gain's span the output leaves 0.4 to 1.2 V"),
    "VCM": Port("analog in", "0.8 V", "signal ground from a buffered reference (up to 500 ohm), the held output's reset level"),
    "IBIAS": Port("current in", "5 uA into the pin", "bias reference current; steered to VSS while the bias is disabled"),
    "CLK": Port("digital in", "0 / VDD, 1 MHz, 50 %", "sample while high, hold while low; the sample is VIN at the aperture delay after the falling edge, and a hold longer than the longest hold given below drifts past 0.4 mV (Sampling instant, droop and clear pulses)"),
    "EN": Port("digital in", "0 / VDD", "enable: with RST_N high it starts the bias at once and the clock generator at the third rising CLK edge (the third or fourth for a release within 0.5 ns of a rising edge); low for at least 4 ns stops both at once, with or without a clock; a shorter low pulse after READY may clear RUN alone and let READY rise again for a fraction of a nanosecond (Clear pulses under the minimum)"),
    "RST_N": Port("digital in", "0 / VDD", "asynchronous reset of the sequencer, active low: low for at least 4 ns, it clears the bias enable, the clock generator's run and READY at once, and a shorter pulse may clear the run alone and let READY rise again for a moment; held low through the supply ramp; clears the gain to 1"),
    "GAIN0": Port("digital in", "0 / VDD, asynchronous to CLK", "gain select, low bit: GAIN1 GAIN0 = 00 gain 1 (the default), 01 gain 2, 10 gain 4. A change passes two flops on CLK's rising edges and applies at the next rising edge, at the start of a sample phase; READY is low from the second rising edge after the change until the second hold phase after the new gain applies, and a change that passes through another code restarts it. Code 11 is invalid: the last valid gain is kept and READY is held low while it stands. EN or RST_N low returns the gain to 1 (Gain)"),
    "GAIN1": Port("digital in", "0 / VDD, asynchronous to CLK", "gain select, high bit, with GAIN0 (00 gain 1, 01 gain 2, 10 gain 4, 11 invalid: the last valid gain kept, READY held low); the same two flops and hold-off"),
    "OUT": Port("analog out", "0.4 to 1.2 V at every gain", "held sample OUT = VCM + G (VIN - VCM), G = 1, 2 or 4 by GAIN1 GAIN0 (unity gain around VCM at the default), for the SAR ADC's 0.5 pF sampling capacitor"),
    "HOLD": Port("digital out", "0 / VDD", "high while the ADC may take the held sample (its switch's NMOS gate)"),
    "HOLDB": Port("digital out", "0 / VDD", "inverse of HOLD (the ADC switch's PMOS gate and its precharge)"),
    "READY": Port("digital out", "0 / VDD", "rises with the second hold phase after the clock generator starts: the held samples from then on are valid; falls two gates after EN or RST_N, at least 0.3 ns before HOLD falls, and never stays high while the clock generator is stopped after a pulse of the 4 ns minimum; it does not time the hold, and stays high while CLK is stopped. At a gain change it falls at the second rising CLK edge after GAIN0 or GAIN1 changes and returns with the second hold phase after the new gain applies, so no sample marked ready mixes two gains; it stays low while code 11 stands (Gain)"),
}
SEQUENCER_PORTS = ("RST_N", "READY")
GAIN_PORTS = ("GAIN0", "GAIN1")

# The gains of GAIN1 GAIN0, the capacitor groups that each uses (cells/hoksa_sc.spice: group A's
# bottom plate is B, group B's BB, group C's BC; C_F's units join X to OUT), and the plan's beta =
# C_F / (C_S + C_F + C_X) (architecture, "Next step"), printed where no run has measured it
GAINS = (1, 2, 4)
GAIN_CODES = {1: "00", 2: "01", 4: "10"}
GAIN_GROUPS = {1: ("A",), 2: ("A", "B"), 4: ("A", "B", "C")}
GROUP_PLATES = {"A": "B", "B": "BB", "C": "BC"}
FEEDBACK_PLATE = "OUT"
ARRAY_CELL = "hoksa_sc"
PLAN_BETA = {1: 0.47, 2: 0.32, 4: 0.195}
VCM = 0.8
OUTPUT_SWING = 0.4   # V either side of VCM at the output, at every gain

# The modes bench's figures (benches/post_modes.py), the first four needed; words for the table
MODES_NEEDED = ("before_change_mv", "wrong_gain_samples", "after_change_mv", "ready_holdoff_cycles")
MODES_WORDS = {
    "before_change_mv": ("mV", "last ready sample before a change, against the ready samples of the same gain and VIN earlier in the run, the worst"),
    "wrong_gain_samples": ("", "ready samples more than 2 mV from VCM + G (VIN - VCM) at the gain applied, or whose hold sees a select change"),
    "after_change_mv": ("mV", "first ready sample after a change, against VCM + G (VIN - VCM) at the new gain (the gain kept, after code 11), the worst"),
    "ready_holdoff_cycles": ("", "hold phases with READY low across a change, the fewest"),
    "invalid_ready_samples": ("", "ready samples while code 11 stands"),
    "invalid_kept_mv": ("mV", "held samples while code 11 stands, against the last valid gain's VCM + G (VIN - VCM), the worst"),
    "changes": ("", "changes of the GAIN pins in the run"),
    "ready_samples": ("", "held samples marked ready in the run"),
}

# Bench conditions of every deck, as the architecture sets them
CONDITIONS = [
    ("VDD", "the corner's supply through 1 ohm; the psrr bench adds 20 mV tones at 10 and 730 kHz"),
    ("VIN", "bench source through 1 kohm, 10 ns edges; the staircases' levels are VCM + (OUT - VCM) / G, so that OUT spans 0.4 to 1.2 V at every gain"),
    ("VCM", "0.8 V through 500 ohm"),
    ("IBIAS", "5 uA from a kit PMOS cascode current source on the bench supply, as a host builds it (benches/adc_load.spice); the pin must stay 0.4 V under VDD"),
    ("CLK", "1 MHz, 50 %, 0 to VDD, 2 ns edges, through 100 ohm; every time is taken from CLK's falling 50 % crossing at the pin"),
    ("EN, RST_N", "RST_N low through the supply ramp, then EN high"),
    ("GAIN0, GAIN1", "tied to 00 (gain 1) unless a row runs at another gain (the Results' gain column), with the code held from the supply ramp on; the seq and modes benches change them asynchronous to CLK"),
    ("OUT load", "the ADC: a kit transmission gate closed by HOLD and HOLDB into a 0.5 pF cap_mim_m3_1, precharged during sample to the opposite full scale"),
]

ABOUT = (
    "HOKSA is a switched-capacitor sample-and-hold amplifier in SKY130 1.8 V devices. It samples a "
    "0.4 to 1.2 V rail or current-sense voltage of a power-management chip at 1 MHz and holds it for a "
    "10-bit SAR ADC, driving the ADC's 0.5 pF sampling capacitor. A full-scale step settles to 0.4 mV "
    "(half an LSB of 0.8 V) within 450 ns of the hold phase's start, from 1.62 to 1.98 V and -40 to "
    "125 C, with a buck converter on the supply. The signal path is a symmetrical cascode OTA with "
    "mirror current gain, closed around a bottom-plate-sampled network of MIM capacitors and "
    "low-threshold transmission gates. The gain is programmable: GAIN1 GAIN0 select C_S of 1, 2 or 4 pF "
    "against C_F = 1 pF, so the held output is VCM + G (VIN - VCM) with G = 1 (the default and the "
    "specification's amplifier), 2 or 4, over 0.4 to 1.2 V at the output at every gain. Every block is a "
    "transistor-level netlist; the OTA and its bias are drawn and are simulated extracted in the "
    "whole-circuit runs."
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
    at: dict = field(default_factory=dict)

    @property
    def gains(self):
        """The gains that the row sets with at = {gain = ...}; empty for the decks' own (gain 1)."""
        words = self.at.get("gain", [])
        return {float(word) for word in (words if isinstance(words, list) else [words])}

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
                            spec.get("about", ""), dict(spec.get("at", {}))))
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


def changes_of(value):
    """{name: word} of the conditions that a line of values.csv changes, such as gain=4 or temp=-40."""
    return dict(pair.split("=", 1) for pair in value.changes.split())


def a_gain(word, where):
    try:
        gain = float(word)
    except ValueError:
        raise DatasheetError(f"{where}: gain {word!r} is not a number") from None
    if gain not in GAINS:
        raise DatasheetError(f"{where}: gain {word} is not one of {', '.join(map(str, GAINS))}")
    return int(gain)


def value_gain(value):
    """The gain that a line of values.csv names (gain=4), or None where it names none."""
    word = changes_of(value).get("gain")
    return None if word is None else a_gain(word, f"values.csv, {value.row} at {value.where!r}")


def other_changes(value):
    """The conditions of a line of values.csv other than the gain, as its where column writes them."""
    return " ".join(f"{name}={word}" for name, word in changes_of(value).items() if name != "gain")


GAIN_PARAMETER = re.compile(r"^\.param\s+gain\s*=\s*(\S+)", re.I | re.M)


def deck_gain(folder):
    """The gain that a run folder's decks apply, None if they have no gain parameter.

    A deck's own .param gain=1 is its default; signoff writes a row's at = {gain = G} as
    .param gain=G both before and after the deck's lines, so the first and the last agree on the
    gain applied. A deck folder has run.sp; a command bench's folder holds the decks that it wrote
    (the model's settle deck).
    """
    folder = Path(folder)
    decks = [folder / "run.sp"] if (folder / "run.sp").is_file() else sorted(folder.glob("*.sp"))
    found = set()
    for deck in decks:
        words = GAIN_PARAMETER.findall(deck.read_text(errors="replace"))
        if not words:
            continue
        if words[0] != words[-1]:
            raise DatasheetError(f"{deck}: .param gain is {words[0]} first and {words[-1]} last: the gain applied cannot be told")
        found.add(a_gain(words[-1], deck))
    if len(found) > 1:
        raise DatasheetError(f"{folder}: its decks apply gains {sorted(found)}")
    return found.pop() if found else None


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
    """(port, Port or None) for every port, in .subckt order; None marks a sequencer or gain port
    not in this run, for a draft that allows that part missing."""
    missing = [port for port in ports if port not in PORTS]
    if missing:
        raise DatasheetError(f"ports {', '.join(missing)} of the top cell have no description in PORTS")
    # a draft may lack the sequencer's pins, or both GAIN pins (a run before the gain select), never one
    before_gain = "gain" in allowed and not any(port in ports for port in GAIN_PORTS)
    excused = (SEQUENCER_PORTS if "sequencer" in allowed else ()) + (GAIN_PORTS if before_gain else ())
    extra = [port for port in PORTS if port not in ports and port not in excused]
    if extra:
        raise DatasheetError(f"PORTS describes {', '.join(extra)}, which the top cell does not have"
                             + (" (--allow-missing gain for a draft from a run before the GAIN pins)"
                                if set(extra) <= set(GAIN_PORTS) else ""))
    table = [(port, PORTS[port]) for port in ports]
    return table + [(port, None) for port in PORTS if port in excused and port not in ports]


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
    """The run's checkout is at the commit named, with its cells, configurations and the record of
    make modes that the datasheet points to unchanged."""
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"--commit {commit!r} is not a commit hash")
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "diff", "--quiet", "HEAD", "--", "cells", "signoff", str(MODES_DOC)]).returncode
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"{root}: not a git checkout, so the run's commit cannot be told") from None
    if not head.startswith(commit):
        raise DatasheetError(f"{root}: HEAD is {head[:12]}, not {commit}")
    if changed:
        raise DatasheetError(f"{root}: cells/, signoff/ or {MODES_DOC} differ from commit {commit}")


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
            if reason and item.get("may_stand"):
                return "missed, out of reach (signoff/pending)", False, reason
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


def gain_column(row, gain, folders):
    """The gain that a row's runs applied, as the Results' gain column gives it: the gain that
    values.csv names, which the runs' decks must apply, or else the decks' own (1), or a dash for
    a bench with no gain parameter. A run at another gain than its line names is refused."""
    applied = {deck_gain(folder) for folder in folders}
    if gain is not None:
        wrong = sorted(str(found) for found in applied if found != gain)
        if wrong:
            raise DatasheetError(f"{row.name}: values.csv names gain {gain}, but its runs' decks apply "
                                 f"{', '.join(wrong).replace('None', 'no gain')} ({', '.join(str(folder) for folder in folders)})")
        return str(gain)
    other = sorted(found for found in applied if found not in (None, 1))
    if other:
        raise DatasheetError(f"{row.name}: values.csv names no gain, but its runs' decks apply gain {other[0]}")
    return "1" if 1 in applied else "-"


def results_section(run, name):
    config = run.configs[name]
    corners = [corner for corner in CORNER_ORDER if corner in config.corners] + \
              [corner for corner in config.corners if corner not in CORNER_ORDER]
    lines = [f"### {name} (`signoff/{name}.toml`, verdict SIGNOFF {run.reports[name]['verdict']})", "",
             "| row | gain | limit | unit | " + " | ".join(corners) + " | status | view |",
             "|---" * (len(corners) + 6) + "|"]
    by_row = {}
    for value in run.values[name]:
        by_row.setdefault(value.row, []).append(value)
    for row in config.rows:
        words, met, reason = status_of(run, config, row)
        label = row.name + (" (stretch)" if row.stretch else "")
        found = by_row.get(row.name, [])
        if not found:
            part = PART_OF_BENCH.get(row.bench) or ("gain" if row.gains - {1.0} else None)
            if met or not reason:
                raise DatasheetError(f"{name}: row {row.name} has no figure and is not in signoff/pending")
            if part not in run.allowed:
                raise DatasheetError(f"{name}: row {row.name} has no figure: the run lacks bench {row.bench}"
                                     + (f" (--allow-missing {part} for a draft)" if part else ""))
            gains = ", ".join(f"{gain:g}" for gain in sorted(row.gains)) or "-"
            lines.append(f"| {label} | {gains} | {row.limit} | {row.unit} | " + " | ".join("-" for _ in corners)
                         + " | not in this run (signoff/pending) | - |")
            continue
        # one line a gain, so that no figure at one gain is shown as, or judged with, another's
        by_gain = {}
        for value in found:
            gain = value_gain(value)
            if row.gains and (gain is None or gain not in row.gains):
                raise DatasheetError(f"{name}: row {row.name} runs at gain {', '.join(f'{g:g}' for g in sorted(row.gains))}, "
                                     f"but values.csv has it at {value.where!r}")
            if not row.gains and gain is not None:
                raise DatasheetError(f"{name}: row {row.name} sets no gain, but values.csv has it at {value.where!r}")
            by_gain.setdefault(gain, []).append(value)
        flagged = 0
        for gain, values in sorted(by_gain.items(), key=lambda item: item[0] or 0):
            text_label = label
            changes = sorted({other_changes(value) for value in values} - {""})
            if changes:
                text_label += " at " + ", ".join(changes)
            cells, views, folders = {}, set(), []
            for corner in corners:
                here = [value for value in values if value.corner == corner]
                if not here:
                    continue
                for value in here:
                    value.folders = run_folders(run.spec(name), row.bench, value)
                    folders += value.folders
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
            lines.append(f"| {text_label} | {gain_column(row, gain, folders)} | {row.limit} | {row.unit} | "
                         + " | ".join(cells.get(corner, "-") for corner in corners)
                         + f" | {words} | {', '.join(sorted(views))} |")
        if met and flagged:
            raise DatasheetError(f"{name}: signoff calls {row.name} met, but {flagged} of its figures are outside {row.limit}")
        if met is False and row.stretch and not flagged:
            raise DatasheetError(f"{name}: signoff calls the stretch row {row.name} missed, but every figure is within {row.limit}")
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
            owner = "the gain select's" if port in GAIN_PORTS else "the sequencer's"
            lines.append(f"| {port} | - | - | not in this run ({owner} pin) |")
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
    crossings = sorted({f"{value.corner} {other_changes(value)}" for value in run.values[TOP] if other_changes(value)})
    at_gains = {value_gain(value) for value in run.values[TOP]} - {None}
    lines += ["", "The drawn blocks' configurations run the same corners."]
    if crossings:
        lines += [f"Rows marked with a condition run at that corner with it changed: {', '.join(crossings)}."]
    for gain in sorted(at_gains):
        lines += [f"Rows with {gain} in the Results' gain column run with GAIN1 GAIN0 = {GAIN_CODES[gain]}, each at the "
                  "corners that bind it (Gain)."]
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
    lines = [f"At gain 1; {MODES_DOC} gives the aperture delay and the droop at gains 2 and 4 (Gain).", ""] \
        if has_gain_pins(run) else []
    lines += [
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


# Gain

MIM_UNIT = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.I | re.M)
ORDINALS = {1: "first", 2: "second", 3: "third", 4: "fourth", 5: "fifth", 6: "sixth"}


def array_units(path):
    """{bottom plate: units} of the MIM units whose top plate is X in the array's netlist, every
    one of them of one size, and that size (w, l)."""
    text = re.sub(r"\n\+", " ", need_file(path).read_text())
    units, sizes = {}, set()
    for top, bottom, rest in MIM_UNIT.findall(text):
        if top.upper() != "X":
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest.lower()))
        sizes.add((parameters.get("w"), parameters.get("l")))
        units[bottom.upper()] = units.get(bottom.upper(), 0) + 1
    if len(sizes) > 1:
        raise DatasheetError(f"{path}: the units on X are of {len(sizes)} sizes {sorted(sizes)}, so no gain is a unit count")
    missing = [plate for plate in (*GROUP_PLATES.values(), FEEDBACK_PLATE) if plate not in units]
    if missing:
        raise DatasheetError(f"{path}: no MIM unit from X to {', '.join(missing)}")
    return units, sizes.pop()


def gain_units(path):
    """{gain: (groups, C_S units)} and C_F's units, each gain checked as C_S / C_F in unit counts."""
    units, _ = array_units(path)
    feedback = units[FEEDBACK_PLATE]
    table = {}
    for gain, groups in GAIN_GROUPS.items():
        sampling = sum(units[GROUP_PLATES[group]] for group in groups)
        if sampling != gain * feedback:
            raise DatasheetError(f"{path}: groups {' + '.join(groups)} hold {sampling} units against C_F's {feedback}, "
                                 f"not gain {gain}")
        table[gain] = (groups, sampling)
    return table, feedback


def has_gain_pins(run):
    return set(GAIN_PORTS) <= set(read_ports(run.root / "cells" / f"{TOP}.spice", TOP))


def model_betas(run):
    """{gain: {corner: beta}} as the model bench prints it, from its run folders: CORNER at
    gain 1, CORNER_gain_G at G; empty where the draft has no model."""
    figures = model_runs(run)
    betas = {}
    for path, found in (figures or {}).items():
        match = re.fullmatch(r"(\w+?)(?:_gain_(\d)(?:\.0)?)?", path.name)
        gain = int(match[2]) if match and match[2] else 1
        applied = deck_gain(path)
        if applied not in (None, gain):
            raise DatasheetError(f"{path}: the model's decks apply gain {applied}, its folder names gain {gain}")
        if "beta" not in found:
            raise DatasheetError(f"{run_log(path)}: the model bench prints no beta")
        betas.setdefault(gain, {})[match[1] if match else path.name] = one_figure(found, "beta", run_log(path))
    return betas


def ordinal(value):
    return ORDINALS[int(value)] if float(value).is_integer() and int(value) in ORDINALS else f"number {value:g}"


def counted(figures):
    """'the second' where every corner agrees, else 'the second (tt, ss_cold) or third (ff_hot)'."""
    corners = {}
    for corner, value in figures.items():
        corners.setdefault(value, []).append(corner)
    if len(corners) == 1:
        return f"the {ordinal(next(iter(corners)))}"
    return "the " + " or ".join(f"{ordinal(value)} ({', '.join(where)})" for value, where in corners.items())


def gain_table(run):
    """The gain table: each code's gain, C_S's groups and units counted in the array's netlist, the
    input span, and beta as the model bench prints it, or the plan's value marked as such."""
    array = run.root / "cells" / f"{ARRAY_CELL}.spice"
    units, feedback = gain_units(array)
    betas = model_betas(run)
    lines = [f"OUT = VCM + Vos + G (VIN - VCM). The output spans 0.4 to 1.2 V at every gain, so VIN spans "
             f"VCM +- {OUTPUT_SWING:g} V / G. C_S is three groups of MIM units on X (cells/{ARRAY_CELL}.spice), each "
             f"with its own S1 and S2; an unused group's plate is tied to X, so it holds no charge and its "
             f"capacitance leaves X. C_F is {feedback} units, so G is the unit count of C_S over {feedback}. "
             "The offset appears once at the output, so its input-referred value is Vos / G.", "",
             "| GAIN1 GAIN0 | gain G | C_S: groups, units | VIN span | beta = C_F / (C_S + C_F + C_X) |",
             "|---|---|---|---|---|"]
    for gain, (groups, count) in units.items():
        low, high = VCM - OUTPUT_SWING / gain, VCM + OUTPUT_SWING / gain
        if gain in betas:
            beta = betas[gain]
            text = (f"{min(beta.values()):.3f} ({min(beta, key=beta.get)}) to {max(beta.values()):.3f} "
                    f"({max(beta, key=beta.get)}), model bench" if len(beta) > 1 else f"{fmt(next(iter(beta.values())))}, model bench")
        else:
            text = f"{PLAN_BETA[gain]:g} (plan value: no run of this sign-off prints it)"
        lines.append(f"| {GAIN_CODES[gain]} | {gain} | {' + '.join(groups)}: {count} | {low:.1f} to {high:.1f} V | {text} |")
    return lines + ["| 11 | invalid: the last valid gain kept, READY low while it stands | - | - | - |", ""]


def gain_section(run, source):
    """The gain table, the rows run at each gain, a gain change as the sequencer and the clock
    generator make it, and the modes bench's figures."""
    if not has_gain_pins(run):
        if "gain" not in run.allowed:
            raise DatasheetError(f"cells/{TOP}.spice: no GAIN0 and GAIN1 (--allow-missing gain for a draft)")
        return ["Not in this run: its top cell has no GAIN pins; the gain is 1.", ""]
    lines = gain_table(run)

    at_gain = {}
    for value in run.values[TOP]:
        gain = value_gain(value)
        if gain is not None:
            at_gain.setdefault(gain, {}).setdefault(value.row, [])
            if value.corner not in at_gain[gain][value.row]:
                at_gain[gain][value.row].append(value.corner)
    if 4 not in at_gain:
        if "gain" not in run.allowed:
            raise DatasheetError("values.csv: no row at gain 4, a row with at = {gain = 4} (--allow-missing gain for a draft)")
        lines.append("No row runs at gain 4 in this run.")
    for gain, rows in sorted(at_gain.items()):
        lines.append(f"Rows run at gain {gain} in this run ({gain} in the Results' gain column): "
                     + ", ".join(f"{row} ({', '.join(corners)})" for row, corners in rows.items()) + ".")
    lines += ["The rows with 1 in the gain column run with GAIN1 GAIN0 = 00. A dash marks a bench with no gain "
              "parameter: the blocks', the clock generator's and the sequencer's, whose own gain cases the rows' "
              "descriptions in signoff/hoksa.toml give, and the logic and flow benches.", ""]

    ready_edges, seq_view = corner_figures(run, "seq_gain_ready_edges")
    apply_edges, _ = corner_figures(run, "seq_gain_apply_edges")
    ready_holds, _ = corner_figures(run, "seq_gain_ready_holds")
    lag, _ = corner_figures(run, "seq_gain_ready_lag")
    after_p2, clk_view = corner_figures(run, "clk_select_after_p2")
    glitch, _ = corner_figures(run, "clk_select_glitch")
    lines += [
        "### Changing the gain", "",
        "GAIN0 and GAIN1 are asynchronous to CLK. The sequencer takes a change through two flops on CLK's "
        f"rising edges: READY falls at {counted(ready_edges)} rising edge after the pins change, the new gain "
        f"applies at {counted(apply_edges)}, at the start of a sample phase, and READY returns with "
        f"{counted(ready_holds)} hold phase after it applies, so no held sample marked ready mixes two gains "
        f"({source}, seq bench at {', '.join(ready_edges)}, {seq_view}). The clock generator passes the new selects to the groups through "
        "latches that are open only while P1 is high, so no group switch changes while the ADC tracks: a select "
        "that changes 0.5 ns after CLK's rise reaches the groups "
        f"{each(after_p2, 'ns')} after the later of P2's and HOLD's fall, and no group's hold phase rises above "
        f"{max(glitch.values()):.2g} % of VDD in the hold where the select changes (clkgen bench, {clk_view}). "
        "Code 11 keeps the last valid gain and holds READY low while it stands; a change that passes through "
        "another code for a cycle applies twice and starts the hold-off again; EN or RST_N low clears the gain "
        "to 1 with the rest of the sequencer.", "",
        f"READY's fall at a change comes {each(lag, 'ns', 2)} after HOLD's fall: the hold phase that ends there "
        "held a valid sample at the old gain, so an ADC that captures READY on HOLD's fall reads it still high "
        "if its flop's hold time is under that lag.", "",
        "### Gain changes on the whole circuit (modes bench)", "", *modes_section(run, source),
        "### Gains 2 and 4 at every corner", "", *modes_doc_section(run),
    ]
    return lines


def modes_section(run, source):
    """The modes bench's figures at its corners, each checked against values.csv's lines."""
    config = run.configs[TOP]
    folder = run.spec(TOP) / "modes"
    if not folder.is_dir():
        if "modes" not in run.allowed:
            raise DatasheetError(f"{folder}: no modes bench in this run (--allow-missing modes for a draft)")
        reasons = [reason for key, reason in run.pending if key.split(":")[-1].startswith("modes")]
        return ["Not in this run" + (f": {reasons[0]}" if reasons else "") + ".", ""]
    runs = sorted((path for path in folder.iterdir() if path.is_dir()),
                  key=lambda path: (CORNER_ORDER.index(path.name) if path.name in CORNER_ORDER else len(CORNER_ORDER), path.name))
    if not runs:
        raise DatasheetError(f"{folder}: no run folder")
    figures = {}
    for path in runs:
        log = need_file(path / "post.log", "the modes bench's figures")
        found = read_figures(log, strict=True)
        missing = [name for name in MODES_NEEDED if name not in found]
        if missing:
            raise DatasheetError(f"{log}: no figure {', '.join(missing)}")
        figures[path] = {name: one_figure(found, name, log) for name in found}
    names = list(MODES_NEEDED) + [name for name in dict.fromkeys(name for found in figures.values() for name in found)
                                  if name not in MODES_NEEDED]
    for path in runs:
        missing = [name for name in names if name not in figures[path]]
        if missing:
            raise DatasheetError(f"{path / 'post.log'}: no figure {', '.join(missing)}, which another corner prints")
    rows = {row.name: row for row in config.rows if row.bench == "modes"}
    by_figure = {}
    for row in rows.values():
        by_figure.setdefault(row.figure.split(".", 1)[1], row)
    for value in run.values[TOP]:
        if value.row not in rows:
            continue
        path = folder / folder_name(value.where)
        name = rows[value.row].figure.split(".", 1)[1]
        if path not in figures:
            raise DatasheetError(f"values.csv: {value.row} at {value.where} has no run folder {path}")
        if name not in figures[path]:
            raise DatasheetError(f"{path / 'post.log'}: no figure {name}, which row {value.row} reads")
        printed = figures[path][name]
        if abs(printed - value.value) > SAME * max(abs(printed), abs(value.value)):
            raise DatasheetError(f"{path / 'post.log'}: {name} {printed:.6g} against values.csv's {value.row} {value.value:.6g}")
    views = ", ".join(sorted({run.view(path) for path in runs}))
    lines = ["The modes bench changes GAIN0 and GAIN1 on the whole circuit, asynchronous to CLK, code 11 included, "
             "and reads every held sample against READY and the gain that the latched selects apply "
             f"({source}, modes bench, {views}). Figures as its post script prints them, each beside the limit of "
             "the row that reads it:", "",
             "| figure | what it is | limit | unit | " + " | ".join(path.name for path in runs) + " |",
             "|---" * (len(runs) + 4) + "|"]
    for name in names:
        row = by_figure.get(name)
        unit, words = MODES_WORDS.get(name, (row.unit if row else "", row.about if row else ""))
        cells = []
        for path in runs:
            text = fmt(figures[path][name])
            cells.append(f"**{text}**" if row and row.outside(figures[path][name]) else text)
        limit = (row.limit or "none") if row else "-"
        lines.append(f"| modes.{name} | {words or '-'} | {limit} | {unit} | " + " | ".join(cells) + " |")
    return lines + [""]


MODES_DOC = Path("doc") / "modes.md"
MODES_RUN = re.compile(r"^Run of commit (\S+)(?: \([^)]*\))? on (\S+?): .*?(\d+) of (\d+) runs finished", re.M)


def modes_doc_section(run):
    """The pointer to doc/modes.md, with the run that wrote it."""
    path = run.root / MODES_DOC
    if not path.is_file():
        if "modes" not in run.allowed:
            raise DatasheetError(f"{path}: no such file (make modes writes it; --allow-missing modes for a draft)")
        return [f"{MODES_DOC} is not in this checkout: `make modes` writes it.", ""]
    match = MODES_RUN.search(path.read_text())
    if not match:
        raise DatasheetError(f"{path}: no line 'Run of commit ... on ...: ... N of M runs finished'")
    commit, date, done, total = match.groups()
    return [f"Gain 2, and gain 4 at the corners that CI does not run, are in {MODES_DOC}: `make modes` runs every "
            "bench that takes the gain parameter at gains 2 and 4 and at every corner, outside CI, and prints each "
            "figure beside the specification's limit, including the aperture delay and the droop with its longest "
            f"hold at each gain (its run: commit {commit}, {date}, {done} of {total} runs finished). The figures of "
            "Sampling instant, droop and clear pulses are at gain 1.", ""]


def model_runs(run):
    """{run folder: {figure: [values]}} of the model bench, in corner order; None when the run has
    no model bench and the draft allows it missing."""
    config = run.configs[TOP]
    folder = run.spec(TOP) / "model"
    if "model" not in config.benches and not folder.is_dir():
        if "model" not in run.allowed:
            raise DatasheetError(f"{folder}: no model bench in this run (--allow-missing model for a draft)")
        return None
    need_folder(folder, "the model bench's runs")
    runs = sorted((path for path in folder.iterdir() if path.is_dir()),
                  key=lambda path: (CORNER_ORDER.index(path.name) if path.name in CORNER_ORDER else len(CORNER_ORDER), path.name))
    if not runs:
        raise DatasheetError(f"{folder}: no run folder")
    figures = {}
    for path in runs:
        figures[path] = read_figures(run_log(path), strict=True)
        if (path / "post.log").is_file():
            for name, values in read_figures(path / "post.log", strict=True).items():
                figures[path].setdefault(name, []).extend(values)
        if not figures[path]:
            raise DatasheetError(f"{run_log(path)}: no figure printed")
    names = list(dict.fromkeys(name for found in figures.values() for name in found))
    for path in runs:
        missing = [name for name in names if name not in figures[path]]
        if missing:
            raise DatasheetError(f"{run_log(path)}: no figure {', '.join(missing)}, which another corner prints")
    return figures


def model_section(run):
    figures = model_runs(run)
    if figures is None:
        reasons = [reason for key, reason in run.pending if key.split(":")[-1] == "model"]
        return ["Not in this run" + (f": {reasons[0]}" if reasons else "") + ".", ""]
    runs = list(figures)
    names = list(dict.fromkeys(name for found in figures.values() for name in found))
    views = sorted({run.view(path) for path in runs})
    lines = ["Figures printed by the model bench at each corner (model.NAME); the transistors' figures "
             f"are those that the bench prints beside the model's. View: model; transistors: {' and '.join(views)}.", "",
             "| figure | " + " | ".join(path.name for path in runs) + " |", "|---" * (len(runs) + 1) + "|"]
    for name in names:
        cells = [" / ".join(fmt(value) for value in dict.fromkeys(figures[path][name])) for path in runs]
        lines.append(f"| model.{name} | " + " | ".join(cells) + " |")
    return lines + [""] + model_against_benches(run, {path.name: figures[path] for path in runs})


# The model's own figures beside the transistor benches' rows of the same quantity
MODEL_BESIDE = [("gain error", "gain_error_pct", ("gain_error",), "%"),
                ("offset sigma", "offset_sigma_mv", ("offset", "offset_hot"), "mV"),
                ("noise", "noise_uv", ("noise", "noise_every_corner"), "uV rms")]


def model_against_benches(run, figures):
    """Rows of the model's gain error, offset and noise against the benches' figures, corner by corner."""
    by_row = {}
    for value in run.values[TOP]:
        if not value.changes:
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
    function = [row for row in run.configs[TOP].rows if row.figure == "transfer.error_mv" and not row.samples and not row.gains]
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


def held_gains_data(run, plots):
    """({gain: {corner: (VIN, held error mV)}}, {gain: why it is missing or partial}, view) of the gain
    bench's runs at each gain that values.csv has: gain 1 at every corner, gain 4 where its rows run.
    Each run's function and gain error, recomputed from its held samples, must be those of its
    post.log and of values.csv's lines."""
    import measure

    config = run.configs[TOP]
    if "post" not in config.benches.get("gain", {}):
        raise DatasheetError(f"signoff/{TOP}.toml: no gain bench with a post line")
    try:
        post = plots.post_arguments(config.benches["gain"]["post"])
    except plots.PlotError as error:
        raise DatasheetError(str(error)) from None
    pins = has_gain_pins(run)
    rows = {row.name: row for row in config.rows if row.bench == "gain"}
    runs = {}
    for value in run.values[TOP]:
        match = WHERE.match(value.where)
        if value.row not in rows or match["sample"] or match["statistic"] or other_changes(value):
            continue
        gain = value_gain(value) or 1
        folder = run_folders(run.spec(TOP), "gain", value)[0]
        runs.setdefault((gain, value.corner), (folder, []))[1].append(value)
    curves, missing, views = {gain: {} for gain in GAINS}, {}, set()
    for (gain, corner), (folder, values) in runs.items():
        try:
            vin, error, figures = plots.gain_held(folder, config.corners[corner]["vdd"], gain, post,
                                                  deck=gain if pins else None)
        except (plots.PlotError, measure.MeasureError) as error:
            raise DatasheetError(f"held error at the gains: {error}") from None
        for value in values:
            name = rows[value.row].figure.split(".", 1)[1]
            if name in figures and abs(figures[name] - value.value) > RECOMPUTED * abs(value.value) + 1e-9:
                raise DatasheetError(f"{folder}: the held samples give {name} {figures[name]:.6g}, "
                                     f"values.csv's {value.row} {value.value:.6g}")
        curves[gain][corner] = (vin, error)
        views.add(run.view(folder))
    absent = [corner for corner in config.corners if corner not in curves[1]]
    if absent:
        raise DatasheetError(f"values.csv: no gain-bench row at gain 1 at {', '.join(absent)}")
    if not curves[4] and "gain" not in run.allowed:
        raise DatasheetError("values.csv: no gain-bench row at gain 4 (--allow-missing gain for a draft)")
    for gain in GAINS:
        absent = [corner for corner in config.corners if corner not in curves[gain]]
        if not curves[gain]:
            missing[gain] = "not run in sign-off (make modes, doc/modes.md)" if gain == 2 else "not in this run"
        elif absent:
            missing[gain] = f"not run at {', '.join(absent)}"
    return ({gain: found for gain, found in curves.items()}, missing, ", ".join(sorted(views)))


def noise_data(run):
    """{corner: {contribution: uV}} and the totals at the 125 C corners, from the noise runs."""
    config = run.configs[TOP]
    rows = [row for row in config.rows if row.bench == "noise" and not row.stretch and not row.gains and row.unit == "uV rms"]
    if not rows:
        raise DatasheetError("no binding row at gain 1 reads the noise bench's total in uV rms")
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
        "gain": gain_section(run, source),
        "model": model_section(run),
        "pending": pending_section(run),
        "timing": timing_section(run, source),
    }
    settle_corners, settle_view = settle_data(run)
    held, held_view = held_data(run)
    gain_curves, gain_missing, gain_view = held_gains_data(run, plots)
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
    plots.held_error_gains_plot(gain_curves, gain_missing, out, f"{source}; {gain_view}")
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
        words = [PART_WORDS.get(part, part) for part in missing]
        lacking = ", ".join(words[:-1]) + " or " + words[-1] if len(words) > 1 else words[0]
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
              "Stretch rows gate nothing. Rows that stand open are listed under Open items. The gain column gives "
              "the gain that the row's runs applied, read from their decks (a dash: a bench with no gain parameter); "
              "a row run at two gains has a line for each.", "",
              *sections["results"],
              "## Gain", "", *sections["gain"],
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
              "![held error at each gain](held_error_gains.png)", "",
              "Held OUT minus VCM + G (VIN - VCM), OUT 2 ns before HOLD falls, over each gain's input span: the gain "
              "bench's staircase of outputs 0.4 to 1.2 V, read as its post script reads it, "
              + "; ".join(f"gain {gain} at {', '.join(found)}" for gain, found in gain_curves.items() if found)
              + "".join(f"; gain {gain} {words}" for gain, words in gain_missing.items())
              + f" ({source}, gain bench, {gain_view}).", "",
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
