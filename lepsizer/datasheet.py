"""doc/datasheet.rst from a sign-off run: the block, every row with its worst figure and margin, the
characterisation rows at each corner, and Bode plots of the extracted biquad at the five corners.

A report.json or values.csv with a missing section or a row that cannot be read stops the command with a
message, and nothing is written.
"""

import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

from lepsizer import bench, spice, target

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "biquad"
CONFIG = ROOT / "signoff" / "biquad.toml"
TARGET = ROOT / "targets" / "bandpass_10k_q5.toml"
OUTPUT = ROOT / "doc" / "datasheet.rst"
PLOTS = "datasheet"
STUDY = ("q", "bp_gain_error_pct", "f0_error_pct", "offset_mv", "f0_process")
CORNERS = tuple(bench.CORNERS)
CHARACTERISATION = ("noise_bp", "noise_lp", "bp_swing", "dynamic_range", "psrr_bp", "psrr_lp", "lp_gain")

PORTS = (("VDD", "supply", "3.3 V"), ("VSS", "supply", "ground and substrate"),
         ("IN", "input", "signal input, biased at mid-supply, driven from an ideal source in every figure"),
         ("HP", "output", "high-pass output of the summer, inside the loop, for no added resistance and at most 2 pF. "
                          "A0 has little phase margin, so more capacitance makes the filter ring, and 20 pF "
                          "oscillates at ff_hot."),
         ("BP", "output", "band-pass output, for the next on-chip stage within the design load"),
         ("LP", "output", "low-pass output, for the next on-chip stage within the design load"),
         ("T0 to T6", "input", "f0 trim code, T0 the least significant bit, 0 V or VDD; a higher code raises f0"))

# conditions of every figure and the load the outputs are for
CONDITIONS = ("Every figure below is of the extracted layout, with IN driven from an ideal source at mid-supply and the "
              "outputs unloaded. The outputs are for the next on-chip stage, with the whole load of each, the "
              "biquad's own resistors included, no heavier than the op-amp's design load of 160 kOhm in parallel "
              "with 2 pF. At tt those resistors load HP with 161 kOhm, BP with 452 kOhm and LP with 200 kOhm.")

BODE = """* bode: BP and LP over IN of the extracted biquad at trim code 71
.param vcm={vdd/2}
Vdd vdd 0 {vdd}
Vin in 0 dc {vcm} ac 1
X1 vdd 0 in hp bp lp vdd vdd vdd 0 0 0 vdd biquad
.nodeset v(hp)={vcm} v(bp)={vcm} v(lp)={vcm} v(x1.p0)={vcm} v(x1.n0)={vcm} v(x1.n1)={vcm} v(x1.n2)={vcm} v(x1.vcm)={vcm}
.control
set num_threads=1
op
ac dec 50 100 1meg
let bp_db = db(v(bp))
let lp_db = db(v(lp))
wrdata bode.txt bp_db lp_db
.endc
.end
"""


class DatasheetError(RuntimeError):
    pass


# Inputs

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff first")
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for key in ("version", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no section {key}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path} has no spec check with items")
    for name in ("biquad.area_um2",):
        if not isinstance(report["figures"].get(name), (int, float)):
            raise DatasheetError(f"{path} has no figure {name}")
    return report


def read_values(path):
    """{row: [(where, value, unit)]} from sign-off's values.csv; a row that cannot be read fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
            raise DatasheetError(f"{path}: the header lacks row, where, value or unit")
        for line, row in enumerate(reader, start=2):
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line}: cannot read the value {row['value']!r} of {row['row']}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: {row['row']} = {row['value']} is not finite")
            found.setdefault(row["row"], []).append((row["where"], value, row["unit"] or ""))
    if not found:
        raise DatasheetError(f"{path} holds no value")
    return found


def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the specification it includes, in their order."""
    config = Path(config)
    rows = []
    for path in (config.parent.parent / tomllib.loads(config.read_text())["include"], config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


# Figures

def margin(value, row):
    """Distance to the nearer limit, positive inside."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(sides)


def worst(values, row):
    """(where, value, margin) of the value with the least margin to the row's limits."""
    where, value, _ = min(values, key=lambda item: (margin(item[1], row), item[0]))
    return where, value, margin(value, row)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if row.get("min") is not None:
        parts.append(f"at least {row['min']:g}{unit}")
    if row.get("max") is not None:
        parts.append(f"at most {row['max']:g}{unit}")
    statistic = f", {row['statistic']} of {row.get('samples', '')} samples" if row.get("statistic") else ""
    return " and ".join(parts) + statistic


def number(value):
    return f"{value:.4g}"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def ports_table():
    return table("Ports", ["Port", "Direction", "Function"], [list(port) for port in PORTS])


# Bode plots

def bode(run, folder, workers=2):
    """BP and LP in dB at the five corners from a sweep of the extracted biquad; PNG files in folder."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    extracted = Path(run) / "netlists" / "biquad.spice"
    if not extracted.is_file():
        raise DatasheetError(f"{extracted} not found; run signoff first")
    root = ROOT / "build" / "datasheet"
    root.mkdir(parents=True, exist_ok=True)
    deck_path = root / "bode.sp"
    deck_path.write_text(BODE)
    decks = []
    for corner, (process, res, cap, temperature) in bench.CORNERS.items():
        deck = bench.deck(f"bode_{corner}", deck_path, extracted, process=process, res=res, cap=cap,
                          temperature=temperature)
        deck.outputs = ("bode.txt",)
        decks.append(deck)
    results = spice.run_all(decks, workers, root, fallback=True)
    folder.mkdir(parents=True, exist_ok=True)
    for output, label in (("bp_db", "BP"), ("lp_db", "LP")):
        figure, axes = plot.subplots(figsize=(4.5, 2.8), dpi=100)
        for corner, result in zip(bench.CORNERS, results):
            data = result.data["bode.txt"]
            axes.semilogx(data["frequency"], data[output], label=corner, linewidth=0.8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel(f"{label} over IN (dB)")
        axes.set_ylim(-60, 25)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=6)
        figure.tight_layout()
        figure.savefig(folder / f"{label.lower()}.png")
        plot.close(figure)


# The page

def commit(root=ROOT):
    completed = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                               text=True, check=False)
    if completed.returncode != 0:
        raise DatasheetError("git cannot name the commit of this run")
    return completed.stdout.strip()


def page(report, values, rows, goal, revision, study):
    """The text of doc/datasheet.rst."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["Biquad datasheet", "================", "",
             f"Written by ``lepsizer datasheet`` from the sign-off run of commit {revision} (signoff "
             f"{report['version']}, verdict {report['verdict']}) and its build/signoff/biquad/report.json and "
             "spec/values.csv; not edited by hand.", "",
             f"A three-op-amp state-variable biquad on the IHP SG13G2 3.3 V devices, with band-pass and low-pass "
             f"outputs, sized for f0 = {goal.f0:g} Hz, Q = {goal.q:g}, a band-pass centre gain of {goal.bandpass:g} "
             f"and a low-pass DC gain of {goal.lowpass:g}. It takes 3.3 V and {report['figures']['biquad.area_um2']:.0f} "
             f"um^2 of layout, bias cell and VCM included. {CONDITIONS}", ""]
    lines.append(ports_table())
    specified, stretch = [], []
    for row in rows:
        name = row["name"]
        item = items.get(name, {})
        # a row on signoff/pending is open, not failed
        status = "pending" if item.get("pending") else item.get("status", "")
        if name not in values:
            specified.append([name, limit_text(row), "", "", "", status or "not run"])
            continue
        where, value, left = worst(values[name], row)
        unit = values[name][0][2]
        line = [name, limit_text(row), f"{number(value)} {unit}".strip(), where, number(left), status]
        (stretch if row.get("stretch") else specified).append(line)
    header = ["Row", "Limit", "Worst figure", "Where", "Margin", "Sign-off"]
    lines += ["Specification", "-------------", "",
              "Each row with its limit, the figure nearest that limit over the corners and samples, where it was "
              "taken, and its margin. A row open in sign-off is on signoff/pending.", ""]
    lines.append(table("Rows of the specification", header, specified))
    lines.append(table("Stretch rows, which gate nothing", header, stretch))
    lines += ["Characterisation", "----------------", ""]
    characterised = []
    named = {row["name"]: row.get("corners", CORNERS) for row in rows}
    for name in CHARACTERISATION:
        if name not in values:
            raise DatasheetError(f"values.csv has no characterisation row {name}")
        by_corner = {where: value for where, value, _ in values[name]}
        missing = [corner for corner in named.get(name, CORNERS) if corner not in by_corner]
        if missing:
            raise DatasheetError(f"values.csv lacks {name} at {', '.join(missing)}")
        unit = values[name][0][2]
        characterised.append([f"{name} ({unit})" if unit else name,
                              *(number(by_corner[corner]) if corner in by_corner else "not run" for corner in CORNERS)])
    lines.append(table("Characterisation at the five corners", ["Row", *CORNERS], characterised))
    if any(set(corners) != set(CORNERS) for name, corners in named.items() if name in CHARACTERISATION):
        lines += ["A row runs only at the corners that the configuration names for it, with its reason there.", ""]
    lines += ["Response", "--------", "",
              "BP and LP over IN of the extracted biquad at the five corners, from an AC sweep that ``lepsizer "
              "datasheet`` runs; the plots are written by it.", "",
              f".. image:: {PLOTS}/bp.png", f".. image:: {PLOTS}/lp.png", ""]
    if study:
        lines += ["Monte Carlo", "-----------", "", "The histograms of the Monte Carlo study (doc/study.rst).", ""]
        lines += [f".. image:: study/{name}.png" for name in study] + [""]
    return "\n".join(lines)


def write(run=RUN, config=CONFIG, target_path=TARGET, output=OUTPUT, workers=2, plots=True):
    report = read_report(Path(run) / "report.json")
    values = read_values(Path(run) / "spec" / "values.csv")
    rows = read_rows(config)
    goal = target.load(target_path)
    study = [name for name in STUDY if (Path(output).parent / "study" / f"{name}.png").is_file()]
    text = page(report, values, rows, goal, commit(), study)
    if plots:
        bode(run, Path(output).parent / PLOTS, workers)
    Path(output).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lepsizer datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(RUN))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.run, output=arguments.output, workers=arguments.workers)
    except (DatasheetError, spice.SpiceError, target.TargetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
