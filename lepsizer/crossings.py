"""Crossings of the specification's ranges: each block's shortest benches once at each case, outside CI.

Cases that share process and passives with a corner of the configuration run through signoff sim with
--at for temperature and supply. The skewed MOS cases, which no corner holds, run through lepsizer.spice
with sign-off's own decks of a typical run, their sections swapped. Each figure is judged against the
specification's row on it.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lepsizer import spice, startup

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/biquad.toml"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
OUT = ROOT / "build" / "crossings"
SIZING = ROOT / "build" / "sizing.json"


@dataclass(frozen=True)
class Case:
    name: str
    process: str
    res: str
    cap: str
    temperature: float
    vdd: float
    # the configuration's corner of the same process and passives; None for the skewed MOS
    corner: str | None


CASES = (
    Case("slow_cold_low_supply", "ss", "wcs", "wcs", -40, 3.0, "ss_cold"),
    Case("fast_hot_low_supply", "ff", "bcs", "bcs", 125, 3.0, "ff_hot"),
    Case("fast_hot_high_supply", "ff", "bcs", "bcs", 125, 3.6, "ff_hot"),
    Case("slow_mos_fast_rc_cold", "ss", "bcs", "bcs", -40, 3.0, "ss_hot_fast_rc"),
    Case("fast_mos_slow_rc_hot", "ff", "wcs", "wcs", 125, 3.3, "ff_cold_slow_rc"),
    *(Case(f"{mos}_{rc}_{'cold' if temperature < 0 else 'hot'}", mos, rc, rc, temperature, 3.0, None)
      for mos in ("sf", "fs") for rc in ("wcs", "bcs") for temperature in (-40, 125)),
)

# each block's shortest benches and the figures read from them
BLOCKS = {"opamp": ("opamp_dc", "opamp_ac", "opamp_headroom"), "bias": ("bias_dc", "bias_tran"),
          "biquad": ("biquad_op", "biquad_ac")}
SIGNOFF_BENCHES = tuple(bench for block in BLOCKS.values() for bench in block if bench not in ("bias_tran", "opamp_headroom"))
FIGURES = {"opamp_dc": ("offset_mv", "idd_ua"), "opamp_ac": ("dc_gain_db", "gbw_mhz", "phase_margin_deg"),
           "bias_dc": ("i_branch1_ua", "i_branch2_ua", "i_branch3_ua", "vcm_v"),
           "bias_tran": ("i_running_ua", "startup_ratio"),
           "biquad_op": ("idd_ua",), "biquad_ac": ("q", "bp_gain_error_pct", "f0_error_pct"),
           "opamp_headroom": ("tail_v", "follower_low_v", "follower_high_v")}
# no bench of sign-off: run at every case through lepsizer.spice on sign-off's header of opamp_dc
HEADROOM = ROOT / "benches" / "opamp_headroom.sp"
# supply ramps of bias_tran: the specification's 10 us and two beside it
RAMPS = ("1u", "10u", "1m")

# sign-off's typical sections and the skewed ones that replace them
SECTION = re.compile(r"^(\.lib\s+\S+/corner(MOSlv|MOShv|RES|CAP)\.lib\s+)(\w+)\s*$", re.MULTILINE)
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^\.param\s+vdd=\S+\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+cells\.spice\s*$", re.MULTILINE)


class CrossingError(RuntimeError):
    pass


# Limits

@dataclass(frozen=True)
class Limit:
    row: str
    low: float | None
    high: float | None
    stretch: bool = False
    statistic: str | None = None


def limits(path=LIMITS):
    """The specification's row on each figure of the benches, by 'bench.figure'; figures without a row are left out."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read the specification {path}: {error}") from None
    found = {}
    for row in rows:
        figure = row.get("figure", "")
        bench = figure.split(".")[0]
        if bench not in FIGURES or figure.split(".", 1)[-1] not in FIGURES[bench]:
            continue
        # a statistic of samples says nothing of one run, but for the offset its window still holds
        if row.get("statistic") in ("sigma", "sigma/mean", "mean"):
            continue
        for key in ("min", "max"):
            value = row.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise CrossingError(f"{path}: {key} of row {row.get('name')} is {value!r}, not a number")
        limit = Limit(row["name"], row.get("min"), row.get("max"), bool(row.get("stretch", False)), row.get("statistic"))
        # one row per figure; the sampled twin of a row takes the same window
        if figure in found and (found[figure].low, found[figure].high) != (limit.low, limit.high):
            raise CrossingError(f"{path}: the rows on {figure} disagree on their limits")
        found.setdefault(figure, limit)
    return found


def judge(value, limit):
    """'met', 'missed' or, for a stretch row, 'stretch met' or 'stretch missed'; 'no row' without a limit."""
    if limit is None:
        return "no row"
    if value is None or not math.isfinite(value):
        raise CrossingError(f"row {limit.row} has no value to judge")
    inside = (limit.low is None or value >= limit.low) and (limit.high is None or value <= limit.high)
    verdict = "met" if inside else "missed"
    return f"stretch {verdict}" if limit.stretch else verdict


# Runs

def figures_of(log, figures):
    """Each named figure printed as 'name = number', or None where it is missing or not a number."""
    found = {}
    for figure in figures:
        lines = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        try:
            value = float(lines[-1]) if lines else None
        except ValueError:
            value = None
        found[figure] = value if value is not None and math.isfinite(value) else None
    return found


def ramp_of(folder):
    """The ramp in the name of a run folder of signoff sim, or None."""
    match = re.search(r"_ramp_([0-9.]+[a-z]*)(?:_|$)", Path(folder).name)
    return match.group(1) if match else None


def sim(benches, corner, at, out):
    """signoff sim of some benches at one corner with --at values, into out; its printout."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    completed = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               check=False)
    output = completed.stdout + completed.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.out").write_text(output)
    # it exits with 1 where a row is missed, which is judged here
    if completed.returncode not in (0, 1) or not re.search(r"^Not a sign-off\.", output, re.MULTILINE):
        raise CrossingError(f"{' '.join(command)} exited with {completed.returncode}\n"
                            + "\n".join(output.splitlines()[-5:]))
    return output


def run_folders(out, bench):
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise CrossingError(f"{folder} holds no run")
    return runs


def results_of(case, out, benches):
    """(case, bench, ramp, figure, value) of every figure of each run that signoff sim left in out."""
    rows = []
    for bench in benches:
        for run in run_folders(out, bench):
            log = run / "run.log"
            text = log.read_text(errors="replace") if log.is_file() else ""
            for figure, value in figures_of(text, FIGURES[bench]).items():
                rows.append((case.name, bench, ramp_of(run) or "", figure, value))
    return rows


def signoff_case(case, out):
    """A case on a corner of the configuration, through signoff sim."""
    at = {"temp": case.temperature, "vdd": case.vdd}
    benches = list(SIGNOFF_BENCHES)
    sim(benches, case.corner, at, out / "benches")
    sim(["bias_tran"], case.corner, {**at, "ramp": ",".join(RAMPS)}, out / "ramps")
    return results_of(case, out / "benches", benches) + results_of(case, out / "ramps", ["bias_tran"])


def skewed_deck(template, case):
    """Sign-off's deck of a typical run with the case's MOS, passives, temperature and supply."""
    sections = {"MOSlv": f"mos_{case.process}", "MOShv": f"mos_{case.process}", "RES": f"res_{case.res}",
                "CAP": f"cap_{case.cap}"}
    found = {match.group(2) for match in SECTION.finditer(template)}
    if found != set(sections):
        raise CrossingError(f"the typical deck holds the sections {sorted(found)}, not {sorted(sections)}")
    text = SECTION.sub(lambda match: match.group(1) + sections[match.group(2)], template)
    for pattern, line in ((TEMPERATURE, f".temp {case.temperature:g}"), (SUPPLY, f".param vdd={case.vdd:g}")):
        if not pattern.search(text):
            raise CrossingError(f"the typical deck has no line {line.split()[0]}")
        text = pattern.sub(line, text)
    return text


def headroom_template(run):
    """Sign-off's header of an opamp_dc run with the headroom deck in place of its own."""
    template = (run / "run.sp").read_text()
    found = INCLUDE.search(template)
    if not found:
        raise CrossingError(f"{run / 'run.sp'} includes no cells.spice")
    lines = HEADROOM.read_text().splitlines()
    return template[:found.end()] + "\n" + "\n".join(lines[1:]) + "\n"


def own_cases(skewed, every, out, workers):
    """The skewed MOS cases, and the headroom deck at every case, through lepsizer.spice from sign-off's decks
    of one typical run."""
    templates = out / "typical"
    benches = list(SIGNOFF_BENCHES)
    sim(benches, "tt", {"vdd": 3.0}, templates / "benches")
    sim(["bias_tran"], "tt", {"vdd": 3.0, "ramp": ",".join(RAMPS)}, templates / "ramps")
    decks, keys = [], []
    for part, names in (("benches", benches), ("ramps", ["bias_tran"])):
        for bench in names:
            for run in run_folders(templates / part, bench):
                template = (run / "run.sp").read_text()
                if not INCLUDE.search(template):
                    raise CrossingError(f"{run / 'run.sp'} includes no cells.spice")
                template = INCLUDE.sub(f".include {(run / 'cells.spice').resolve()}", template)
                for case in skewed:
                    ramp = ramp_of(run) or ""
                    name = f"{case.name}_{bench}" + (f"_ramp_{ramp}" if ramp else "")
                    decks.append(spice.Deck(name, skewed_deck(template, case)))
                    keys.append((case, bench, ramp))
    (run,) = run_folders(templates / "benches", "opamp_dc")
    template = headroom_template(run)
    template = INCLUDE.sub(f".include {(run / 'cells.spice').resolve()}", template)
    for case in every:
        decks.append(spice.Deck(f"{case.name}_opamp_headroom", skewed_deck(template, case)))
        keys.append((case, "opamp_headroom", ""))
    if len({deck.name for deck in decks}) != len(decks):
        raise CrossingError("two decks share a run folder")
    def one(deck, bench):
        try:
            result = spice.run(deck, out / "skewed", fallback=True)
            if bench == "bias_tran":
                # the running state, as sign-off's post script checks it, against the prediction at tt
                startup.check(result.log, SIZING, "tt")
            return figures_of(result.log, FIGURES[bench])
        except (spice.SpiceError, startup.StartupError) as error:
            print(f"crossings: {deck.name}: {str(error).splitlines()[0]}", file=sys.stderr)
            return dict.fromkeys(FIGURES[bench])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(one, decks, [bench for _, bench, _ in keys]))
    return [(case.name, bench, ramp, figure, value)
            for (case, bench, ramp), values in zip(keys, found) for figure, value in values.items()]


# Report

FIELDS = ("case", "bench", "ramp", "figure", "value", "row", "min", "max", "verdict")


def verdicts(rows, found_limits):
    """Each result with its row and verdict; a figure that a run did not give is 'no value'."""
    judged = []
    for case, bench, ramp, figure, value in rows:
        limit = found_limits.get(f"{bench}.{figure}")
        verdict = "no value" if value is None else judge(value, limit)
        judged.append((case, bench, ramp, figure, value, limit.row if limit else "",
                       "" if limit is None or limit.low is None else limit.low,
                       "" if limit is None or limit.high is None else limit.high, verdict))
    return judged


def failures(judged):
    return [row for row in judged if row[-1] in ("missed", "no value")]


def write(judged, out):
    out.mkdir(parents=True, exist_ok=True)
    with (out / "results.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(judged)


def table(judged, block):
    """A markdown table of one block: a line per case and ramp, a column per figure."""
    benches = BLOCKS[block]
    columns = [(bench, figure) for bench in benches for figure in FIGURES[bench]]
    lines = ["| case | " + " | ".join(f"{bench}.{figure}" for bench, figure in columns) + " |",
             "|" + "---|" * (len(columns) + 1)]
    keys = []
    for case, bench, ramp, *_ in judged:
        if bench in benches and (case, ramp) not in keys:
            keys.append((case, ramp))
    cells = {(case, ramp, bench, figure): (value, verdict) for case, bench, ramp, figure, value, *_, verdict in judged}
    for case, ramp in keys:
        line = []
        for bench, figure in columns:
            value, verdict = cells.get((case, ramp, bench, figure), cells.get((case, "", bench, figure), (None, "")))
            mark = "" if verdict in ("met", "no row", "stretch met", "") else f" ({verdict})"
            line.append(("-" if value is None else f"{value:.5g}") + mark if (bench != "bias_tran") == (ramp == "")
                        else "")
        lines.append(f"| {case}{' ramp ' + ramp if ramp else ''} | " + " | ".join(line) + " |")
    return "\n".join(lines)


def rst(judged, block):
    """The table of one block for doc/crossings.rst: a line per case and ramp, a column per figure."""
    text = table(judged, block).splitlines()
    header = [cell.strip() for cell in text[0].strip("|").split("|")]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in text[2:]]
    lines = [f".. list-table:: {block}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.crossings",
                                     description="Each block's shortest benches at the crossings, into build/crossings/.")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        found_limits = limits()
        if OUT.exists():
            shutil.rmtree(OUT)
        rows = []
        for case in CASES:
            if case.corner is None:
                continue
            rows += signoff_case(case, OUT / "runs" / case.name)
            print(f"crossings: {case.name}, {time.monotonic() - start:.0f} s", flush=True)
        rows += own_cases([case for case in CASES if case.corner is None], CASES, OUT, arguments.workers)
        print(f"crossings: skewed MOS and headroom, {time.monotonic() - start:.0f} s", flush=True)
        judged = verdicts(rows, found_limits)
        write(judged, OUT)
        report = "\n\n".join(f"{block}\n\n{table(judged, block)}" for block in BLOCKS)
        (OUT / "report.md").write_text(report + "\n")
        (OUT / "tables.rst").write_text("\n".join(rst(judged, block) for block in BLOCKS))
        print(report)
    except (CrossingError, spice.SpiceError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    missed = failures(judged)
    for row in missed:
        print(f"crossings: {row[0]} {row[1]}{' ramp ' + row[2] if row[2] else ''} {row[3]} = {row[4]}: {row[-1]}",
              file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
