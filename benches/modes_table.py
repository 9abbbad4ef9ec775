"""HOKSA gains 2 and 4 at every corner.

Runs each bench that the gain parameter applies to at gains 2 and 4 and at each of the
specification's corners with `signoff sim ... --at gain=G --samples 0`, one bench, corner and
gain a run, JOBS runs at once with one ngspice thread each, and writes doc/modes.md: a table a
gain, each figure beside its limit, met or missed, and every run that gave no figure with its
reason. The file is written again as each run ends, so that it always says which runs are done.
"""
import argparse
import datetime
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from crossings import run_signoff

CONFIG = "signoff/hoksa.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
GAINS = (2, 4)
EVERY = CORNERS


class Figure:
    """One line of the table: a bench's figure, its limit and the corners that the limit binds at."""

    def __init__(self, label, bench, name, unit, bound=None, limit=None, corners=EVERY, scale=None, note="",
                 stretch=False):
        self.label, self.bench, self.name, self.unit = label, bench, name, unit
        self.bound, self.limit, self.corners, self.scale, self.note = bound, limit, corners, scale, note
        self.stretch = stretch

    def value(self, figures, gain):
        if self.name not in figures:
            return None
        value = figures[self.name]
        return self.scale(value, gain) if self.scale else value

    def meets(self, value):
        return value <= self.limit if self.bound == "max" else value >= self.limit

    def limit_text(self):
        if self.bound is None:
            return "none"
        return f"{'<=' if self.bound == 'max' else '>='} {self.limit:g} {self.unit}"


# The figures, with the specification's limits as the rows of signoff/hoksa.limits.toml read them at
# gain 1, each judged at the row's own corners; a figure with no limit is printed as measured
FIGURES = [
    Figure("function, transfer staircase", "transfer", "error_mv", "mV", "max", 2),
    Figure("function, gain staircase", "gain", "function_mv", "mV", "max", 2),
    Figure("gain error", "gain", "error_pct", "%", "max", 0.15),
    Figure("settling, rising step", "settle", "rise_ns", "ns", "max", 450),
    Figure("settling, falling step", "settle", "fall_ns", "ns", "max", 450),
    Figure("noise at the output (estimate)", "noise", "total_uv", "uV rms", "max", 300, ("ss_hot", "ff_hot"),
           note="the specification states it at 125 C"),
    Figure("noise referred to the input (estimate)", "noise", "total_input_uv", "uV rms",
           note="output over G"),
    Figure("C_X, the virtual ground's capacitance", "noise", "cx_ff", "fF"),
    Figure("supply rejection, 10 kHz", "psrr", "psrr_10k_db", "dB", "min", 50),
    Figure("supply rejection, 730 kHz", "psrr", "psrr_730k_db", "dB", "min", 30,
           note="a stretch row, which gates nothing", stretch=True),
    Figure("offset without mismatch, input-referred", "offset", "offset_mv", "mV", "max", 3,
           scale=lambda value, gain: abs(value) / gain,
           note="held offset over G; the specification's 3 mV bounds the sigma of 30 seeds, not run here"),
    Figure("supply current", "supply", "idd_ua", "uA", "max", 80, ("tt",),
           note="the specification states it at tt"),
    Figure("supply current, gain staircase", "gain", "idd_ua", "uA", "max", 80, ("tt",),
           note="the specification states it at tt"),
    Figure("phase margin, hold", "stability", "pm_hold_deg", "deg", "min", 60),
    Figure("phase margin, sample", "stability", "pm_sample_deg", "deg", "min", 45),
    Figure("aperture delay", "aperture", "aperture_delay_ns", "ns"),
    Figure("droop", "droop", "droop_uv_us", "uV/us"),
    Figure("longest hold within 0.4 mV", "droop", "hold_max_us", "us"),
]
# The longest benches first, so that JOBS runs at once finish together
BENCHES = ("psrr", "settle", "transfer", "supply", "noise", "gain", "droop", "aperture", "offset", "stability")
NOT_RUN = [("offset sigma, 30 seeds, input-referred", "<= 3 mV",
            "make modes runs --samples 0; the mismatch run is 30 runs a gain and a corner")]

LOG = "signoff.log"
UNFINISHED = "not finished when this file was written"
TRAILER = re.compile(r"^exit code (-?\d+) after (\d+) s$")
SUMMARY = re.compile(r"^(\w+) (\w+) gain=([0-9.]+)(.*?): (.*)$")
PAIR = re.compile(r"(\w+)=(\S+?)(?:,|$)")


def simulate(bench, corner, gain, out):
    """One bench at one corner and gain; signoff's exit code, its printed lines and seconds."""
    folder = f"{out}/gain{gain}/{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"gain={gain}", "--samples", "0",
               "-j", "1", "--out", folder]
    code, lines, seconds = run_signoff(command)
    Path(folder).mkdir(parents=True, exist_ok=True)
    Path(folder, LOG).write_text("\n".join([" ".join(command)] + lines + [f"exit code {code} after {seconds:.0f} s"]) + "\n")
    return {"bench": bench, "corner": corner, "gain": gain, "command": " ".join(command), "code": code,
            "lines": lines, "seconds": seconds}


def collect(out):
    """The runs whose logs stand under out, as simulate() returned them."""
    runs = {}
    for log in sorted(Path(out).glob(f"gain*/*.*/{LOG}")):
        text = log.read_text().splitlines()
        match = TRAILER.match(text[-1]) if len(text) >= 2 else None
        if not match:
            raise ValueError(f"{log}: no exit code on its last line")
        gain = int(log.parent.parent.name.removeprefix("gain"))
        bench, _, corner = log.parent.name.partition(".")
        runs[gain, bench, corner] = {"bench": bench, "corner": corner, "gain": gain, "command": text[0],
                                     "code": int(match.group(1)), "lines": text[1:-1], "seconds": float(match.group(2))}
    return runs


def figures_of(run):
    """The figures that signoff printed for the bench at the run's corner and gain alone."""
    figures = {}
    for line in run["lines"]:
        match = SUMMARY.match(line)
        if not match or match.group(1) != run["bench"] or match.group(2) != run["corner"] or match.group(4).strip():
            continue
        if float(match.group(3)) != run["gain"]:
            raise ValueError(f"{run['command']}: signoff printed gain={match.group(3)}")
        for name, word in PAIR.findall(match.group(5)):
            try:
                figures[name] = float(word)
            except ValueError:
                raise ValueError(f"{run['command']}: {name}={word} is not a number") from None
    return figures


def failure(run):
    """Why a run gave no figures, or ""."""
    if run["code"] not in (0, 1):
        return f"signoff exit code {run['code']}"
    try:
        figures = figures_of(run)
    except ValueError as error:
        return str(error)
    return "" if figures else "signoff printed no figures"


def reason_lines(run):
    """What signoff printed about a failed run, without the long figure lines."""
    return [line for line in run["lines"] if line.strip() and not SUMMARY.match(line)][-12:]


def cell(figure, run, gain, selected, missing=UNFINISHED):
    """(text, verdict) of one figure at one corner: verdict met, missed, measured or not run."""
    if run is None:
        return f"not run ({missing if selected else 'not selected'})", "not run"
    if why := failure(run):
        return f"**not run** ({why})", "not run"
    value = figure.value(figures_of(run), gain)
    if value is None:
        return f"**not run** (no {figure.name} printed)", "not run"
    text = f"{value:.4g}"
    if figure.bound is None or run["corner"] not in figure.corners:
        return text, "measured"
    if figure.meets(value):
        return text, "met"
    return f"**{text}** (missed)", "missed"


def status(verdicts, figure):
    """The figure's line status over its corners."""
    judged = {corner: verdict for corner, verdict in verdicts.items() if figure.bound is not None and corner in figure.corners}
    missed = [corner for corner, verdict in judged.items() if verdict == "missed"]
    absent = [corner for corner, verdict in verdicts.items() if verdict == "not run"]
    parts = []
    if missed:
        parts.append(("missed (stretch) at " if figure.stretch else "**missed** at ") + ", ".join(missed))
    if absent:
        parts.append("**not run** at " + ", ".join(absent))
    if not parts:
        parts.append("met" if judged else "measured, no limit")
    elif figure.bound is not None and not missed and any(verdict == "met" for verdict in judged.values()):
        parts.insert(0, "met where run")
    return "; ".join(parts)


def write(path, runs, selection, commit, date, total, missing=UNFINISHED):
    drawn = sorted(block["name"] for block in tomllib.loads(Path(CONFIG).read_text()).get("cell", []) if block.get("layout"))
    views = sorted({line.split(";")[0].removeprefix("Not a sign-off. ") for run in runs.values()
                    for line in run["lines"] if line.startswith("Not a sign-off.")})
    done = len(runs)
    gains, benches, corners = selection
    lines = ["# HOKSA at gains 2 and 4", "",
             f"Generated by benches/modes_table.py (`make modes`) from {CONFIG}; do not edit by hand.",
             f"Run of commit {commit} on {date}: `signoff sim {CONFIG} BENCH --corner CORNER --at gain=G --samples 0`, "
             f"one bench, corner and gain a run, {done} of {total} runs finished when this file was written.",
             f"Netlists, as signoff named them: {'; '.join(views) or 'none named'}. "
             f"Blocks simulated extracted from their layouts wherever a bench uses them: {', '.join(drawn) or 'none'}; "
             "the others from their schematics.", "",
             "Each figure stands beside its limit, the specification's where a row of signoff/hoksa.limits.toml has one, "
             "judged at that row's corners; a figure at another corner, or with no limit, is printed as measured. "
             "A run that did not finish or printed no figure is written as not run, with its reason. "
             "signoff's own row lines for each run stand in its folder under build/modes (signoff.log).", ""]
    for gain in gains:
        lines += [f"## Gain {gain}", "", "| figure | bench | limit | judged at | " + " | ".join(CORNERS) + " | status |",
                  "|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
        for figure in FIGURES:
            verdicts, texts = {}, []
            for corner in CORNERS:
                selected = figure.bench in benches and corner in corners
                text, verdict = cell(figure, runs.get((gain, figure.bench, corner)), gain, selected, missing)
                texts.append(text)
                verdicts[corner] = verdict
            judged = ", ".join(figure.corners) if figure.bound is not None and figure.corners != EVERY else (
                "every corner" if figure.bound is not None else "-")
            label = figure.label + (f" ({figure.note})" if figure.note else "")
            lines.append(f"| {label} | {figure.bench}.{figure.name} | {figure.limit_text()} | {judged} | "
                         + " | ".join(texts) + f" | {status(verdicts, figure)} |")
        for label, limit, why in NOT_RUN:
            lines.append(f"| {label} | offset.offset_mv | {limit} | tt | " + " | ".join(["not run"] * len(CORNERS))
                         + f" | **not run**: {why} |")
        lines.append("")
    lines += ["## Runs", "", "| gain | bench | corner | exit code | seconds | figures |", "|---|---|---|---|---|---|"]
    for (gain, bench, corner), run in sorted(runs.items()):
        why = failure(run)
        lines.append(f"| {gain} | {bench} | {corner} | {run['code']} | {run['seconds']:.0f} | "
                     + (f"**none**: {why}" if why else f"{len(figures_of(run))}") + " |")
    failed = [run for run in runs.values() if failure(run)]
    for run in failed:
        lines += ["", f"### gain {run['gain']}, {run['bench']} at {run['corner']}: {failure(run)}", "",
                  f"`{run['command']}`", "", "```"] + (reason_lines(run) or ["(signoff printed nothing)"]) + ["```"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/modes", help="folder for signoff's run folders")
    parser.add_argument("--doc", default="doc/modes.md")
    parser.add_argument("-j", dest="jobs", type=int, default=3, help="runs at once, one ngspice thread each")
    parser.add_argument("--gains", default=",".join(map(str, GAINS)), help="gains, with commas")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas")
    parser.add_argument("--collect", action="store_true",
                        help="simulate nothing: write the file from the runs whose logs stand under --out")
    parser.add_argument("--commit", help="the commit that the runs simulated (default: this checkout's)")
    parser.add_argument("--date", help="the runs' date (default: today)")
    arguments = parser.parse_args()
    gains = [int(word) for word in arguments.gains.split(",")]
    benches = arguments.benches.split(",")
    corners = arguments.corners.split(",")
    for word, allowed, what in ((gains, GAINS, "gain"), (benches, BENCHES, "bench"), (corners, CORNERS, "corner")):
        unknown = [item for item in word if item not in allowed]
        if unknown:
            parser.error(f"unknown {what} {', '.join(map(str, unknown))}: choose from {', '.join(map(str, allowed))}")

    # Name the commit; a tree with changes is said so
    commit = arguments.commit or subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                                text=True).stdout.strip()
    date = arguments.date or datetime.date.today().isoformat()
    todo = [(gain, bench, corner) for bench in BENCHES if bench in benches
            for gain in gains for corner in CORNERS if corner in corners]
    selection = (gains, benches, corners)
    if arguments.collect:
        try:
            runs = {key: run for key, run in collect(arguments.out).items() if key in todo}
        except ValueError as error:
            print(f"modes: error: {error}", file=sys.stderr, flush=True)
            return 2
        write(arguments.doc, {key: runs[key] for key in todo if key in runs}, selection, commit, date, len(todo),
              missing=f"no finished run under {arguments.out}")
        print(f"modes: {len(runs)} of {len(todo)} runs found under {arguments.out}; wrote {arguments.doc}", flush=True)
        return 1 if len(runs) < len(todo) or any(failure(run) for run in runs.values()) else 0
    print(f"modes: {len(todo)} runs, gains {gains}, {arguments.jobs} at once", flush=True)
    runs, lock = {}, threading.Lock()
    write(arguments.doc, runs, selection, commit, date, len(todo))
    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        futures = [pool.submit(simulate, bench, corner, gain, arguments.out) for gain, bench, corner in todo]
        for number, future in enumerate(as_completed(futures), 1):
            run = future.result()
            with lock:
                runs[run["gain"], run["bench"], run["corner"]] = run
                write(arguments.doc, runs, selection, commit, date, len(todo))
            why = failure(run)
            print(f"[{number}/{len(todo)}] gain {run['gain']}, {run['bench']} at {run['corner']}: "
                  f"{'FAILED: ' + why if why else 'done'}, {run['seconds']:.0f} s", flush=True)
    print(f"modes: wrote {arguments.doc}", flush=True)
    return 1 if any(failure(run) for run in runs.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
