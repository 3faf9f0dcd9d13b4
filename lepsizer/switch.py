"""On-resistance and capacitance of the f0 trim transmission gates over the corners."""

import argparse
import math
import re
import sys
from dataclasses import replace

from lepsizer import bench, kit, spice

BENCH = bench.ROOT / "benches" / "trim_switch.sp"
RUNS = spice.RUNS / "switch"
LENGTH_UM = 0.45
PMOS_RATIO = 2
WIDTHS_UM = (0.5, 1, 2, 4, 8, 16, 32)
FIGURES = ("ron_ohm", "ron_low_ohm", "ron_high_ohm", "con_ff", "coff_ff")
WORKERS = 4
SIZES = re.compile(r"^\.param wn=\S+ wp=\S+ l=\S+ ngn=\S+ ngp=\S+$", re.MULTILINE)
# widest finger of a gate, as drawn
FINGER_UM = 5.0

# The five corners at 3.3 V and tt at the low end of the supply
CASES = {corner: (*where, 3.3) for corner, where in bench.CORNERS.items()}
CASES["tt_3v0"] = (*bench.CORNERS["tt"], 3.0)
# the slow and fast processes at 27 C, where the trim's code is searched
CASES["ss_27"] = ("ss", "typ", "typ", 27, 3.3)
CASES["ff_27"] = ("ff", "typ", "typ", 27, 3.3)


class SwitchError(ValueError):
    pass


def checked_width(width_um):
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)):
        raise SwitchError(f"NMOS width {width_um!r} is not a number")
    if not 0 < width_um < math.inf:
        raise SwitchError(f"NMOS width {width_um!r} um is not a positive finite width")
    return float(width_um)


def fingers(width_um):
    """Fingers of a gate's transistor of this width, each at most FINGER_UM wide."""
    return max(1, math.ceil(round(width_um / FINGER_UM, 6)))


def deck_name(width_um, case):
    return f"wn_{width_um:g}um_{case}".replace(".", "p")


def deck(width_um, case):
    """The bench for one NMOS width in um and one case of CASES."""
    width_um = checked_width(width_um)
    if case not in CASES:
        raise SwitchError(f"unknown case {case}, expected one of {', '.join(CASES)}")
    process, res, cap, temperature, vdd = CASES[case]
    base = bench.deck(deck_name(width_um, case), BENCH, [], process=process, res=res, cap=cap,
                      temperature=temperature, vdd=vdd)
    sizes = SIZES.findall(base.text)
    if len(sizes) != 1:
        raise SwitchError(f"{BENCH.name} holds {len(sizes)} lines '.param wn= wp= l= ngn= ngp=', one is needed")
    line = (f".param wn={spice.spice_number(width_um * 1e-6)} wp={spice.spice_number(PMOS_RATIO * width_um * 1e-6)}"
            f" l={spice.spice_number(LENGTH_UM * 1e-6)} ngn={fingers(width_um)} ngp={fingers(PMOS_RATIO * width_um)}")
    return replace(base, text=SIZES.sub(line, base.text))


def figures(log, source="log"):
    """The five figures of one run's log, each a positive finite number, or SwitchError."""
    try:
        values = spice.read_numbers(log, FIGURES)
    except ValueError as error:
        raise SwitchError(f"{source}: {error}") from None
    for name, value in values.items():
        if not 0 < value < math.inf:
            raise SwitchError(f"{source}: {name} = {value:g} is not a positive finite number")
    return values


def table(widths_um=WIDTHS_UM, workers=WORKERS, root=RUNS, cases=tuple(CASES)):
    """One row a width and case, in the order given, with Wn and Wp in um and the five figures."""
    widths_um = [checked_width(width) for width in widths_um]
    if not widths_um:
        raise SwitchError("no width given")
    labels = [f"{width:g}" for width in widths_um]
    if len(set(labels)) != len(labels):
        raise SwitchError(f"widths repeat: {', '.join(labels)} um")
    if isinstance(workers, bool) or not isinstance(workers, int) or not 1 <= workers <= WORKERS:
        raise SwitchError(f"workers must be a whole number from 1 to {WORKERS}, not {workers!r}")
    cases = list(cases)
    if not cases:
        raise SwitchError("no case given")

    pairs = [(width, case) for width in widths_um for case in cases]
    decks = [deck(width, case) for width, case in pairs]
    results = spice.run_all(decks, workers, root=root)

    rows = []
    for (width, case), result in zip(pairs, results):
        row = {"wn_um": width, "wp_um": PMOS_RATIO * width, "case": case}
        rows.append(row | figures(result.log, result.deck))
    return rows


def characterise(width_um, workers=WORKERS, root=RUNS, cases=tuple(CASES)):
    """{case: {figure: value}} for one NMOS width in um."""
    return {row["case"]: {name: row[name] for name in FIGURES}
            for row in table([width_um], workers, root, cases)}


def render(rows):
    lines = [f"trim switches, Wp = {PMOS_RATIO} Wn, L = {LENGTH_UM} um, Ron at VCM and at VCM -0.3 V and +0.3 V",
             f"{'Wn um':>6} {'Wp um':>6}  {'case':<16}{'Ron ohm':>10}{'-0.3 V':>10}{'+0.3 V':>10}"
             f"{'Con fF':>10}{'Coff fF':>10}"]
    for row in rows:
        lines.append(f"{row['wn_um']:>6g} {row['wp_um']:>6g}  {row['case']:<16}{row['ron_ohm']:>10.1f}"
                     f"{row['ron_low_ohm']:>10.1f}{row['ron_high_ohm']:>10.1f}{row['con_ff']:>10.2f}"
                     f"{row['coff_ff']:>10.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lepsizer.switch", description=__doc__.splitlines()[0])
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS_UM), help="NMOS widths in um")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"parallel ngspice runs, {WORKERS} at most")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.widths, arguments.workers)
    except (kit.KitError, spice.SpiceError, SwitchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
