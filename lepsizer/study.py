"""Monte Carlo study of the extracted biquad, run outside CI by make study.

Mismatch samples at every corner come from signoff sim on the extracted netlists. Process and
mismatch together run through lepsizer.spice with the kit's mismatch sections loaded first and its
statistical sections after. Each row gets its statistics, the upper 95% bound of sigma carried to
three sigma against the specification's limit, and the tool's prediction beside it.
"""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import scipy.stats

from lepsizer import bench, biquad, devices, kit, model, spice, target, trim

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/biquad.toml"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
STUDY = ROOT / "build" / "study"
SIGNOFF = ROOT / "build" / "signoff"
EXTRACTED = SIGNOFF / "biquad" / "netlists" / "biquad.spice"
SIZING = ROOT / "build" / "sizing.json"
SCHEMATIC = ROOT / "build" / "netlist" / "biquad.spice"
TARGET = ROOT / "targets" / "bandpass_10k_q5.toml"
PLOTS = ROOT / "doc" / "study"

SAMPLES = 60
CONFIDENCE = 0.95
# share of a row's window that mean plus and minus 3 sigma (upper bound) must leave
LEAST_LEFT = 0.10
# process and mismatch: a smaller f0 sigma means the statistical sections did not act
LEAST_F0_SIGMA_PCT = 3.0

# figures of each bench that the study samples
BENCHES = {"biquad_ac": ("q", "bp_gain_error_pct", "f0_error_pct"), "biquad_op": ("idd_ua",),
           "opamp_dc": ("offset_mv",), "bias_dc": ("i_branch1_ua", "i_branch2_ua", "i_branch3_ua")}
CORNERS = tuple(bench.CORNERS)
PROCESS_BENCHES = ("biquad_ac", "biquad_op")
STATISTICS = (None, "3sigma", "sigma/mean")

# the kit's sections, mismatch first: the other order leaves every seed typical (design review, finding 14)
SECTIONS = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"))
ORDER = ("mismatch", "stat")

# two of each device, alike; their figures must differ in every sample
PROBE = """* probe: two alike devices of each kind
Vg g 0 1.2
Vd1 d1 0 1.65
Vd2 d2 0 1.65
XM1 d1 g 0 0 sg13_hv_nmos w=10u l=1u ng=1
XM2 d2 g 0 0 sg13_hv_nmos w=10u l=1u ng=1
Vr1 r1 0 1
Vr2 r2 0 1
XR1 r1 0 0 rppd w=0.5u l=20u
XR2 r2 0 0 rppd w=0.5u l=20u
Vc1 c1 0 dc 0 ac 1
Vc2 c2 0 dc 0 ac 1
XC1 c1 0 cap_cmim w=20u l=20u
XC2 c2 0 cap_cmim w=20u l=20u
.control
set num_threads=1
op
let id1 = -i(vd1)
let id2 = -i(vd2)
let ir1 = -i(vr1)
let ir2 = -i(vr2)
echo "id1 = $&id1"
echo "id2 = $&id2"
echo "ir1 = $&ir1"
echo "ir2 = $&ir2"
ac lin 1 1meg 1meg
let cc1 = -imag(i(vc1))/(2*pi*1meg)
let cc2 = -imag(i(vc2))/(2*pi*1meg)
echo "c1 = $&cc1"
echo "c2 = $&cc2"
.endc
.end
"""
PROBE_PAIRS = (("id1", "id2"), ("ir1", "ir2"))
# cap_cmim loses its mismatch when the statistical sections follow (doc/study.rst); printed, not checked
PROBE_CAPACITORS = ("c1", "c2")


class StudyError(RuntimeError):
    pass


# Limits

@dataclass(frozen=True)
class Limit:
    low: float | None
    high: float | None
    statistic: str | None = None
    rows: tuple = ()
    stretch: bool = False


def limits(path=LIMITS):
    """The limit on each sampled figure, by 'bench.figure', from the specification's [[spec]] rows."""
    path = Path(path)
    try:
        specification = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the specification {path}: {error}") from None
    found = {}
    for bench_name, figures in BENCHES.items():
        for figure in figures:
            name = f"{bench_name}.{figure}"
            rows = [row for row in specification.get("spec", []) if row.get("figure") == name]
            if not rows:
                raise StudyError(f"{path} has no row on {name}")
            bounds = {(row.get("min"), row.get("max")) for row in rows}
            if len(bounds) != 1:
                raise StudyError(f"{path}: the rows on {name} disagree on their limits")
            low, high = bounds.pop()
            for value in (low, high):
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                    raise StudyError(f"{path}: a limit on {name} is {value!r}, not a number")
            if low is None and high is None:
                raise StudyError(f"{path}: the rows on {name} have no limit")
            kinds = {row.get("statistic") for row in rows if row.get("statistic")}
            if len(kinds) > 1 or not kinds <= set(STATISTICS):
                raise StudyError(f"{path}: the rows on {name} take the statistic {sorted(kinds)}")
            found[name] = Limit(low, high, kinds.pop() if kinds else None,
                                tuple(row["name"] for row in rows), all(row.get("stretch", False) for row in rows))
    return found


# Statistics

@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    least: tuple
    greatest: tuple
    outside: int | None
    sigma_upper: float
    low: float
    high: float
    left: float


def sigma_bound(sigma, count, confidence=CONFIDENCE):
    """Upper bound of sigma at the confidence, chi-square with count - 1 degrees of freedom."""
    if count < 2:
        raise StudyError("sigma needs two samples or more")
    return sigma * math.sqrt((count - 1) / scipy.stats.chi2.ppf(1 - confidence, count - 1))


def window_left(low, high, limit):
    """Share of the window that the band from low to high leaves, the narrower side; negative when past."""
    if limit.low is not None and limit.high is not None:
        return min(limit.high - high, low - limit.low) / (limit.high - limit.low)
    if limit.high is not None:
        return (limit.high - high) / abs(limit.high)
    return (low - limit.low) / abs(limit.low)


def summarise(samples, limit, confidence=CONFIDENCE):
    """Statistics of (seed, value) samples against a limit."""
    samples = list(samples)
    if len(samples) < 2:
        raise StudyError(f"{len(samples)} samples, at least 2 are needed")
    for seed, value in samples:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"sample of seed {seed} is {value!r}, not a finite number")
    values = [value for _, value in samples]
    count, mean, sigma = len(values), statistics.fmean(values), statistics.stdev(values)
    least = min(samples, key=lambda sample: (sample[1], sample[0]))
    greatest = max(samples, key=lambda sample: (sample[1], -sample[0]))
    bound = sigma_bound(sigma, count, confidence)
    if limit.statistic == "sigma/mean":
        if mean == 0:
            raise StudyError("sigma/mean of samples whose mean is zero")
        figure = bound / abs(mean)
        low = high = figure
        outside = None
    else:
        low, high = mean - 3 * bound, mean + 3 * bound
        outside = sum(1 for value in values
                      if (limit.low is not None and value < limit.low) or (limit.high is not None and value > limit.high))
    return Summary(count, mean, sigma, least, greatest, outside, bound, low, high, window_left(low, high, limit))


def short(summaries, least=LEAST_LEFT):
    """Names whose band leaves less than the least share of the window, from {name: Summary}."""
    return [name for name, summary in summaries.items() if summary.left < least]


# Runs of signoff sim

SEED = re.compile(r"^\.options?\s+seed=(\d+)", re.IGNORECASE | re.MULTILINE)


def figures_of(log, figures, where):
    """Each named figure printed once as 'name = number' in a run's log."""
    found = {}
    for figure in figures:
        lines = re.findall(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not lines:
            raise StudyError(f"{where}: the run printed no {figure}")
        if len(lines) > 1:
            raise StudyError(f"{where}: the run printed {figure} {len(lines)} times")
        try:
            value = float(lines[0])
        except ValueError:
            raise StudyError(f"{where}: {figure} = {lines[0]} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: {figure} = {lines[0]} is not finite")
        found[figure] = value
    return found


def read_run(folder, figures):
    """Seed and figures of one run folder of signoff sim (run.sp and run.log)."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise StudyError(f"{path} not found")
    seed = SEED.search(deck.read_text(errors="replace"))
    return (int(seed.group(1)) if seed else None), figures_of(log.read_text(errors="replace"), figures, str(log))


def read_samples(folder, corner, figures, count):
    """[(sample, seed, figures)] of the mismatch samples of one corner, in a bench's folder of signoff sim."""
    folder = Path(folder)
    if not folder.is_dir():
        raise StudyError(f"{folder} not found")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)$")
    found = []
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if match:
            found.append((int(match.group(1)), path))
    found.sort()
    numbers = [number for number, _ in found]
    if numbers != list(range(1, count + 1)):
        raise StudyError(f"{folder}: samples {numbers[:3]}... of {corner}, not 1 to {count}")
    runs = []
    for number, path in found:
        seed, values = read_run(path, figures)
        if seed is None:
            raise StudyError(f"{path / 'run.sp'}: no seed")
        runs.append((number, seed, values))
    return runs


def sim(bench_name, corner, count, log_folder):
    """signoff sim of one bench at one corner over count mismatch samples; the nominal run, where there is one,
    and the samples."""
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--samples", str(count)]
    completed = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               check=False)
    log_folder.mkdir(parents=True, exist_ok=True)
    (log_folder / f"{bench_name}_{corner}.out").write_text(completed.stdout + completed.stderr)
    output = completed.stdout + completed.stderr
    # it exits with 1 where a row is missed, which the study judges itself; every run is read below
    finished = completed.returncode in (0, 1) and re.search(r"^Not a sign-off\.", output, re.MULTILINE)
    if not finished:
        tail = "\n".join(output.splitlines()[-5:])
        raise StudyError(f"{' '.join(command)} exited with {completed.returncode}\n{tail}")
    folder = SIGNOFF / f"biquad.sim.{bench_name}" / "spec" / bench_name
    # a bench whose rows all take samples has no nominal run
    nominal = read_run(folder / corner, BENCHES[bench_name])[1] if (folder / corner).is_dir() else None
    return nominal, read_samples(folder, corner, BENCHES[bench_name], count)


# Sample files

FIELDS = ("corner", "sample", "seed", "figure", "value")


def write_samples(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        writer.writerows(rows)


def load_samples(path):
    """{(corner, figure): [(seed, value)]} from a sample file; a missing or garbled field fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"sample file {path} not found")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise StudyError(f"{path}: the header is not {','.join(FIELDS)}")
        for line, row in enumerate(reader, start=2):
            if None in row or any(row[field] in (None, "") for field in FIELDS):
                raise StudyError(f"{path}:{line}: a field is missing")
            try:
                seed, value = int(row["seed"]), float(row["value"])
            except ValueError:
                raise StudyError(f"{path}:{line}: cannot read seed {row['seed']!r} or value {row['value']!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"{path}:{line}: {row['figure']} = {row['value']} is not finite")
            found.setdefault((row["corner"], row["figure"]), []).append((seed, value))
    if not found:
        raise StudyError(f"{path} holds no sample")
    return found


# Process and mismatch

def statistical_deck(name, bench_path, netlist, measures, seed, order=ORDER):
    """A bench at 27 C with the kit's typical sections of each kind in the given order, mismatch and stat."""
    lines = Path(bench_path).read_text().splitlines() if bench_path else PROBE.splitlines()
    header = [lines[0]]
    for kind in order:
        header += [f".lib {library} {section}_{kind}" for library, section in SECTIONS]
    header += [".param vdd=3.3", ".temp 27"]
    if netlist:
        header.append(f".include {Path(netlist).resolve()}")
    header.append(f".options seed={seed} reltol=1e-5")
    return spice.Deck(name, "\n".join(header + lines[1:]) + "\n", measures=tuple(measures))


def probe_decks(seeds, order=ORDER):
    figures = [figure for pair in PROBE_PAIRS for figure in pair] + list(PROBE_CAPACITORS)
    return [statistical_deck(f"probe_seed_{seed}", None, None, figures, seed, order) for seed in seeds]


def check_probes(results, seeds):
    """Alike devices of one sample must differ, and two seeds must not draw the same sample."""
    for seed, result in zip(seeds, results):
        for first, second in PROBE_PAIRS:
            a, b = result.measures[first], result.measures[second]
            if math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0):
                raise StudyError(f"seed {seed}: {first} and {second} of two alike devices agree ({a:.9g}); "
                                 "the mismatch sections did not act")
    drawn = [tuple(sorted(result.measures.items())) for result in results]
    for index in range(1, len(drawn)):
        if drawn[index] == drawn[0]:
            raise StudyError(f"seeds {seeds[0]} and {seeds[index]} draw the same sample; "
                             "the statistical sections did not act")


def check_f0_spread(summary, least=LEAST_F0_SIGMA_PCT):
    if not summary.sigma >= least:
        raise StudyError(f"f0 sigma over process and mismatch is {summary.sigma:.3g}%, under {least:g}%; "
                         "the statistical sections did not act")


# Predictions

def stat_sigma(library, name):
    """Relative sigma of one gauss() parameter of a statistical library of the kit."""
    path = kit.models() / library
    text = path.read_text()
    found = re.search(rf"^\.param\s+{re.escape(name)}\s*=\s*'gauss\(\s*\w+\s*,\s*([-+0-9.eE]+)\s*,", text, re.MULTILINE)
    if found is None:
        raise StudyError(f"{name} not found in {path}")
    return float(found.group(1))


def f0_process_sigma_pct(sizing):
    """f0 sigma from the rppd sheet and cap_cmim area sigmas of the kit, f0 following 1/(R8 C1)."""
    resistor, capacitor = sizing.resistors["R8"], sizing.capacitors["C1"]
    head, _ = devices.rppd_model()
    heads = 2 * head / resistor.width * resistor.units
    total = resistor.at("tt")
    body_share = (total - heads) / total
    area = devices.cmim_density() * capacitor.width * capacitor.length
    area_share = area / devices.cmim_capacitance(capacitor.width, capacitor.length)
    sheet = stat_sigma("resistors_stat.lib", "mc_rsh_rppd")
    plate = stat_sigma("capacitors_stat.lib", "mc_cap_carea")
    return 100 * math.hypot(body_share * sheet, area_share * plate)


def cmim_mismatch(width, length):
    """Relative sigma (%) of one cap_cmim over mismatch, from the agauss term of the kit's model."""
    text = (kit.models() / "capacitors_mod_mismatch.lib").read_text()
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([-+0-9.eE]+)", text)
    if found is None:
        raise StudyError("cap_carea_mm not found in the kit's capacitors_mod_mismatch.lib")
    return 100 * float(found.group(1)) / math.sqrt(width * length * 1e12)


def element_sigmas(sizing, opamp_sigma_pct):
    """Relative mismatch sigma (%) of each model element: the units of every resistor and capacitor,
    and each op-amp's wt, taken to follow its bias branch."""
    sigmas = {}
    for name, resistor in sizing.resistors.items():
        sigmas[name] = devices.rppd_mismatch(resistor.width, resistor.length) / math.sqrt(resistor.units)
    for name, capacitor in sizing.capacitors.items():
        sigmas[name] = cmim_mismatch(capacitor.width, capacitor.length) / math.sqrt(capacitor.units)
    sigmas.update({f"wt{index}": opamp_sigma_pct for index in range(3)})
    return sigmas


def biquad_sigmas(sizing, corner, responses, opamp_sigma_pct):
    """Predicted mismatch sigma of Q, the centre-gain error (points) and f0 error (points) at a corner."""
    design, gates = sizing.trim
    values = trim.values_at(sizing, design, trim.NOMINAL_CODE, corner, responses, gates[corner])
    units = trim.chain_units(sizing, design)
    found = model.sensitivities(values, units)
    sigmas = element_sigmas(sizing, opamp_sigma_pct)
    totals = {}
    for key in ("q", "centre_gain", "w0"):
        totals[key] = math.sqrt(sum((found[name][key] * sigma) ** 2 for name, sigma in sigmas.items()))
    response = model.analyse(values, units)
    # f0 error is in points of the target's f0, so a relative sigma scales with the corner's f0
    return {"q": response.band_q * totals["q"] / 100, "bp_gain_error_pct": totals["centre_gain"],
            "f0_error_pct": totals["w0"] * response.centre / sizing.target.w0}


def predictions(record, sizing):
    """Predicted mismatch sigma of each figure at each corner where the tool gives one, by corner and figure."""
    opamp = record["opamp"]["predicted"]
    branch = record["bias"]["predicted"]
    found = {}
    for corner in CORNERS:
        figures = biquad_sigmas(sizing, corner, sizing.responses[corner], branch["sigma_pct"])
        figures["offset_mv"] = opamp["offset_sigma_mv"]
        if corner == "tt":
            for index in (1, 2, 3):
                figures[f"i_branch{index}_ua"] = branch["sigma_pct"] / 100 * branch["branch_ua"]["tt"]
        found[corner] = figures
    return found


def sizing_of(record_path=SIZING, netlist=SCHEMATIC, target_path=TARGET):
    try:
        record = json.loads(Path(record_path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the sizing record {record_path}: {error}") from None
    try:
        sizing, design = trim.from_netlist(netlist, target.load(target_path))
        _, gates = trim.from_record(record["biquad"]["trim"])
    except (KeyError, TypeError, trim.TrimError) as error:
        raise StudyError(f"cannot read the trim: {error}") from None
    # the benches hold the nominal code
    sizing.trim = (design, gates)
    sizing.responses = {corner: {opamp: tuple(value) for opamp, value in responses.items()}
                        for corner, responses in record["biquad"]["responses"].items()}
    return record, sizing


# The study

def progress(text, start):
    print(f"study: {text}, {time.monotonic() - start:.0f} s", flush=True)


def run_mismatch(count, start):
    """Every bench at every corner through signoff sim; one sample file per bench."""
    nominal = {}
    for bench_name, figures in BENCHES.items():
        rows = []
        for corner in CORNERS:
            values, runs = sim(bench_name, corner, count, STUDY / "logs")
            nominal[f"{bench_name} {corner}"] = values
            for number, seed, found in runs:
                rows += [(corner, number, seed, figure, f"{found[figure]:.9g}") for figure in figures]
            progress(f"{bench_name} at {corner}, {count} samples, seeds {runs[0][1]} to {runs[-1][1]}", start)
        write_samples(STUDY / "mismatch" / f"{bench_name}.csv", rows)
    (STUDY / "mismatch" / "nominal.json").write_text(json.dumps(nominal, indent=1))


def run_process(count, start, workers):
    """Process and mismatch at 27 C on the extracted biquad, with the probe of each seed."""
    if not EXTRACTED.is_file():
        raise StudyError(f"{EXTRACTED} not found; run signoff first")
    seeds = list(range(1, count + 1))
    root = STUDY / "runs"
    probes = spice.run_all(probe_decks(seeds), workers, root)
    check_probes(probes, seeds)
    progress(f"probe decks, {count} seeds, alike MOS and rppd differ", start)
    write_samples(STUDY / "probe.csv", [("probe", seed, seed, figure, f"{value:.9g}")
                                         for seed, result in zip(seeds, probes) for figure, value in result.measures.items()])
    rows = []
    for bench_name in PROCESS_BENCHES:
        figures = BENCHES[bench_name]
        decks = [statistical_deck(f"{bench_name}_seed_{seed}", ROOT / "benches" / f"{bench_name}.sp", EXTRACTED,
                                  figures, seed) for seed in seeds]
        results = spice.run_all(decks, workers, root, fallback=True)
        for seed, result in zip(seeds, results):
            rows += [("process", seed, seed, figure, f"{result.measures[figure]:.9g}") for figure in figures]
        fallbacks = [seed for seed, result in zip(seeds, results) if result.fallback]
        progress(f"{bench_name} over process and mismatch, {count} seeds, operating point by gmin or source "
                 f"stepping or the transient fallback at seeds {fallbacks or 'none'}", start)
    write_samples(STUDY / "process.csv", rows)


def report(count):
    """Statistics of every row, the predictions beside them and the histograms; report.json and report.md."""
    found_limits = limits()
    record, sizing = sizing_of()
    predicted = predictions(record, sizing)
    table = []
    for bench_name, figures in BENCHES.items():
        samples = load_samples(STUDY / "mismatch" / f"{bench_name}.csv")
        for figure in figures:
            limit = found_limits[f"{bench_name}.{figure}"]
            for corner in CORNERS:
                drawn = samples.get((corner, figure))
                if drawn is None or len(drawn) != count:
                    raise StudyError(f"{bench_name}.csv lacks {count} samples of {figure} at {corner}")
                summary = summarise(drawn, limit)
                table.append({"bench": bench_name, "figure": figure, "corner": corner, "limit": asdict(limit),
                              "predicted_sigma": predicted[corner].get(figure), **asdict(summary)})
    process = load_samples(STUDY / "process.csv")
    process_table = []
    for bench_name in PROCESS_BENCHES:
        for figure in BENCHES[bench_name]:
            drawn = process.get(("process", figure))
            if drawn is None or len(drawn) != count:
                raise StudyError(f"process.csv lacks {count} samples of {figure}")
            summary = summarise(drawn, found_limits[f"{bench_name}.{figure}"])
            process_table.append({"bench": bench_name, "figure": figure, **asdict(summary)})
    f0 = next(row for row in process_table if row["figure"] == "f0_error_pct")
    check_f0_spread(Summary(**{key: f0[key] for key in Summary.__dataclass_fields__}))
    mismatch_f0 = predicted["tt"]["f0_error_pct"]
    f0_predicted = math.hypot(f0_process_sigma_pct(sizing), mismatch_f0)
    result = {"samples": count, "mismatch": table, "process": process_table,
              "process_f0_sigma_predicted": f0_predicted,
              "short": [f"{row['bench']}.{row['figure']} at {row['corner']}" for row in table
                        if row["left"] < LEAST_LEFT and not row["limit"]["stretch"]]}
    (STUDY / "report.json").write_text(json.dumps(result, indent=1))
    (STUDY / "report.md").write_text(markdown(result))
    (STUDY / "tables.rst").write_text(rst(result))
    histograms(result)
    return result


def markdown(result):
    lines = ["| row | corner | mean | sigma | predicted sigma | least (seed) | greatest (seed) | outside | "
             "sigma 95% bound | mean - 3 bound | mean + 3 bound | window left |", "|" + "---|" * 12]
    for row in result["mismatch"]:
        predicted = "" if row["predicted_sigma"] is None else f"{row['predicted_sigma']:.4g}"
        outside = "" if row["outside"] is None else str(row["outside"])
        lines.append(f"| {row['bench']}.{row['figure']} | {row['corner']} | {row['mean']:.5g} | {row['sigma']:.4g} | "
                     f"{predicted} | {row['least'][1]:.5g} ({row['least'][0]}) | "
                     f"{row['greatest'][1]:.5g} ({row['greatest'][0]}) | {outside} | {row['sigma_upper']:.4g} | "
                     f"{row['low']:.5g} | {row['high']:.5g} | {100 * row['left']:.1f}% |")
    lines += ["", "| process and mismatch | mean | sigma | least (seed) | greatest (seed) | outside | "
                  "sigma 95% bound | mean - 3 bound | mean + 3 bound | window left |", "|" + "---|" * 10]
    for row in result["process"]:
        lines.append(f"| {row['bench']}.{row['figure']} | {row['mean']:.5g} | {row['sigma']:.4g} | "
                     f"{row['least'][1]:.5g} ({row['least'][0]}) | {row['greatest'][1]:.5g} ({row['greatest'][0]}) | "
                     f"{row['outside']} | {row['sigma_upper']:.4g} | {row['low']:.5g} | {row['high']:.5g} | "
                     f"{100 * row['left']:.1f}% |")
    lines += ["", f"predicted f0 sigma over process and mismatch: {result['process_f0_sigma_predicted']:.3g}%",
              f"rows that leave under {100 * LEAST_LEFT:.0f}% of their window: {', '.join(result['short']) or 'none'}"]
    return "\n".join(lines) + "\n"


LABELS = {"q": "Q", "bp_gain_error_pct": "Centre-gain error (%)", "f0_error_pct": "f0 error (%)",
          "idd_ua": "Supply current (uA)", "offset_mv": "Integrator offset (mV)",
          "i_branch1_ua": "Bias branch 1 (uA)", "i_branch2_ua": "Bias branch 2 (uA)", "i_branch3_ua": "Bias branch 3 (uA)"}


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def rst_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def rst(result):
    """The tables of doc/study.rst, one per figure over the corners and one over process and mismatch."""
    blocks = []
    for bench_name, figures in BENCHES.items():
        for figure in figures:
            rows = [row for row in result["mismatch"] if row["bench"] == bench_name and row["figure"] == figure]
            ratio = rows[0]["limit"]["statistic"] == "sigma/mean"
            header = ["Corner", "Mean", "Sigma", "Predicted sigma", "Least (seed)", "Greatest (seed)", "Outside",
                      "Sigma, 95% bound"]
            header += ["Sigma/mean, 95% bound"] if ratio else ["Mean - 3 bound", "Mean + 3 bound"]
            header.append("Window left")
            table = []
            for row in rows:
                cells = [row["corner"], number(row["mean"], 6), number(row["sigma"]), number(row["predicted_sigma"]),
                         f"{number(row['least'][1], 6)} ({row['least'][0]})",
                         f"{number(row['greatest'][1], 6)} ({row['greatest'][0]})",
                         "" if row["outside"] is None else str(row["outside"]), number(row["sigma_upper"])]
                cells += [number(row["high"])] if ratio else [number(row["low"], 5), number(row["high"], 5)]
                cells.append(f"{100 * row['left']:.1f}%")
                table.append(cells)
            blocks.append(rst_table(f"{LABELS[figure]}, {bench_name}, {result['samples']} mismatch samples", header,
                                    table))
    header = ["Figure", "Mean", "Sigma", "Least (seed)", "Greatest (seed)", "Outside", "Sigma, 95% bound",
              "Mean - 3 bound", "Mean + 3 bound", "Window left"]
    table = [[LABELS[row["figure"]], number(row["mean"], 6), number(row["sigma"]),
              f"{number(row['least'][1], 6)} ({row['least'][0]})", f"{number(row['greatest'][1], 6)} ({row['greatest'][0]})",
              str(row["outside"]), number(row["sigma_upper"]), number(row["low"], 5), number(row["high"], 5),
              f"{100 * row['left']:.1f}%"] for row in result["process"]]
    blocks.append(rst_table(f"Process and mismatch at 27 C, {result['samples']} samples", header, table))
    return "\n".join(blocks)


HISTOGRAMS = (("biquad_ac", "q", "Q"), ("biquad_ac", "bp_gain_error_pct", "centre-gain error (%)"),
              ("biquad_ac", "f0_error_pct", "f0 error (%)"), ("opamp_dc", "offset_mv", "offset (mV)"))


def histograms(result, folder=PLOTS):
    """Small PNG histograms of the mismatch samples at every corner, and of f0 over process and mismatch."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    folder.mkdir(parents=True, exist_ok=True)
    for bench_name, figure, label in HISTOGRAMS:
        samples = load_samples(STUDY / "mismatch" / f"{bench_name}.csv")
        figure_, axes = plot.subplots(figsize=(4.5, 2.8), dpi=100)
        for corner in CORNERS:
            axes.hist([value for _, value in samples[(corner, figure)]], bins=15, histtype="step", label=corner)
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.legend(fontsize=6)
        figure_.tight_layout()
        figure_.savefig(folder / f"{figure}.png")
        plot.close(figure_)
    process = load_samples(STUDY / "process.csv")
    figure_, axes = plot.subplots(figsize=(4.5, 2.8), dpi=100)
    axes.hist([value for _, value in process[("process", "f0_error_pct")]], bins=15, histtype="step")
    axes.set_xlabel("f0 error over process and mismatch (%)")
    axes.set_ylabel("samples")
    figure_.tight_layout()
    figure_.savefig(folder / "f0_process.png")
    plot.close(figure_)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.study",
                                     description="Monte Carlo study of the extracted biquad, into build/study/.")
    parser.add_argument("part", nargs="?", choices=("all", "mismatch", "process", "report"), default="all")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if arguments.part in ("all", "mismatch"):
            run_mismatch(arguments.samples, start)
        if arguments.part in ("all", "process"):
            run_process(arguments.samples, start, arguments.workers)
        if arguments.part in ("all", "report"):
            result = report(arguments.samples)
            print((STUDY / "report.md").read_text(), end="")
            progress("report in build/study/report.md", start)
            if result["short"]:
                print(f"study: under {100 * LEAST_LEFT:.0f}% of the window left in {', '.join(result['short'])}",
                      file=sys.stderr)
                return 1
    except (StudyError, spice.SpiceError, kit.KitError, biquad.PassiveError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
