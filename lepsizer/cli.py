"""lepsizer command line."""

import argparse
import json
import math
import statistics
import sys
from dataclasses import asdict
from pathlib import Path

from lepsizer import annotate, bench, bias, biquad, devices, gmid, kit, netlist, size, spice, switch, target, trim

ROOT = Path(__file__).resolve().parents[1]


def command_target(arguments):
    print(target.describe(target.load(arguments.file)))
    return 0


def command_paper(arguments):
    from lepsizer import paper
    return paper.main([])


def command_derive(arguments):
    from lepsizer import model
    return model.derive_main([])


def command_size(arguments):
    goal = target.load(arguments.target)
    # a target the topology, the op-amp's design GBW or the MIM budget cannot realise fails before the long steps
    unity = 2 * math.pi * size.Targets().gbw
    biquad.draw(goal, unity=unity)
    sizing = size.size_opamp()
    targets = bias.BiasTargets(branch=arguments.branch_ua * 1e-6)
    cells = biquad.cell_plates(sizing.miller_side, targets.decoupling_side)
    biquad.draw(goal, unity=unity, cells=cells)
    print(size.report(sizing))
    reference = bias.size_bias(targets, opamp=sizing, workers=arguments.workers)
    print()
    print(bias.report(reference))
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # one entry a cell, its "instances" read by annotate
    record = {
        "opamp": {"devices": {name: asdict(device) for name, device in sizing.devices.items()},
                  "miller_side": sizing.miller_side, "zero_width": sizing.zero_width,
                  "zero_length": sizing.zero_length, "predicted": sizing.predicted,
                  "dc_gain_db": sizing.corners, "instances": size.opamp_instances(sizing)},
        "bias": bias.record(reference),
    }
    passives = biquad.size_passives(goal, record, workers=arguments.workers, cells=cells)
    print()
    print(biquad.report(passives))
    record["biquad"] = biquad.record(passives)
    design, gates, fit = trim.design(passives, workers=arguments.workers)
    prediction = trim.predict(passives, design, passives.responses, gates, sweep=False)
    print()
    print("\n".join(trim.design_report(design, gates) + [""] + trim.prediction_report(prediction)))
    record["biquad"]["trim"] = trim.record(design, gates, fit, prediction)
    record["biquad"]["instances"] = trim.biquad_instances(record["biquad"]["instances"])
    record["trim"] = {"instances": trim.instances(design)}
    partial = output.with_name(f".{output.name}.partial")
    partial.write_text(json.dumps(record, indent=2) + "\n")
    partial.replace(output)
    return 0


def command_annotate(arguments):
    for path in annotate.annotate(arguments.sizing, ROOT / "xschem", arguments.output):
        print(path)
    return 0


def compare_opamp(schematic, root, samples=30, workers=3):
    """Predicted op-amp figures against ngspice at tt, as (name, predicted, simulated) rows."""
    predicted = size.size_opamp().predicted
    path = netlist.build(schematic, Path(root) / "opamp.spice")
    simulated = bench.opamp_at_tt(path, root, samples, workers)
    simulated["offset_sigma_mv"] = statistics.stdev(simulated["offsets_mv"])
    simulated["supply_ua"] = simulated["idd_ua"]
    names = ("dc_gain_db", "gbw_mhz", "phase_margin_deg", "offset_sigma_mv", "supply_ua")
    return [(name, predicted[name], simulated[name]) for name in names]


def compare_bias(root, samples=30, workers=3):
    """Predicted bias figures against ngspice over the corners, as (name, predicted, simulated) rows."""
    root = Path(root)
    reference = bias.size_bias(workers=workers, root=root / "core")
    netlists = [netlist.build(ROOT / "xschem" / f"{cell}.sch", root / f"{cell}.spice") for cell in ("bias", "opamp")]
    figures, draws = bench.bias_runs(netlists, root, samples=samples, workers=workers)
    rows = bias.compare(reference, figures, draws)
    rows += [(f"{name} {corner}", None, values[name]) for corner, values in figures.items()
             for name in ("gbw_mhz", "wt_mhz", "i_startup_ua", "vcm_v", "idd_bias_ua")]
    return rows


def command_compare(arguments):
    if arguments.cell == "biquad":
        sizing, design, gates = trim.load(ROOT / "build" / "sizing.json", ROOT / "build" / "netlist" / "biquad.spice",
                                          arguments.target)
        rows = trim.compare_extracted(sizing, design, gates, Path(arguments.extracted), Path(arguments.values),
                                      Path(arguments.runs), arguments.workers)
        print(f"{'corner':16s} {'figure':24s} {'model':>9s} {'+ wiring':>9s} {'extracted':>9s}")
        for corner, figure, plain, wired, measured in rows:
            shown = "" if measured is None else f"{measured:.4f}"
            print(f"{corner:16s} {figure:24s} {plain:9.4f} {wired:9.4f} {shown:>9s}")
        return 0
    if arguments.cell == "bias":
        rows = compare_bias(Path(arguments.runs), arguments.samples, arguments.workers)
    else:
        rows = compare_opamp(ROOT / "xschem" / "opamp.sch", Path(arguments.runs), arguments.samples, arguments.workers)
    print(f"{'figure':32s} {'predicted':>10s} {'ngspice':>10s}")
    for name, predicted, simulated in rows:
        shown = "" if predicted is None else f"{predicted:.4g}"
        print(f"{name:32s} {shown:>10s} {simulated:10.4g}")
    return 0


def command_netlist(arguments):
    netlist.build(ROOT / "xschem" / f"{arguments.cell}.sch", ROOT / "build" / "netlist" / f"{arguments.cell}.spice")
    return 0


def command_layout(arguments):
    from lepsizer import layout
    try:
        layout.main(arguments.cell, ROOT / "build" / "netlist" / f"{arguments.cell}.spice",
                    ROOT / "build" / "gds" / f"{arguments.cell}.gds")
    except layout.LayoutError as error:
        print(f"lepsizer: {error}", file=sys.stderr)
        return 1
    return 0


def command_datasheet(arguments):
    from lepsizer import datasheet
    return datasheet.main(["--run", arguments.run, "--output", arguments.output, "--workers", str(arguments.workers)])


def command_rules(arguments):
    from lepsizer import rules
    path = Path(arguments.gds) if arguments.gds else ROOT / "build" / "gds" / f"{arguments.cell}.gds"
    return 0 if rules.run(list(rules.RULES), [path], arguments.cell) else 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    # trim has options of its own
    if argv[:1] == ["trim"]:
        return trim.main(argv[1:])
    parser = argparse.ArgumentParser(prog="lepsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("target", help="check a second-order target and print w0, Q and gains")
    check.add_argument("file", nargs="?", default=str(ROOT / "targets" / "bandpass_10k_q5.toml"))
    check.set_defaults(function=command_target)
    commands.add_parser("paper", help="the report's figures, recomputed").set_defaults(function=command_paper)
    commands.add_parser("derive", help="biquad transfer functions and sensitivities").set_defaults(function=command_derive)
    sizing = commands.add_parser("size", help="size the op-amp, the bias and the biquad's passives for a target")
    sizing.add_argument("target", nargs="?", default=str(ROOT / "targets" / "bandpass_10k_q5.toml"))
    sizing.add_argument("--output", default=str(ROOT / "build" / "sizing.json"))
    sizing.add_argument("--workers", type=int, default=2)
    sizing.add_argument("--branch-ua", type=float, default=5.0, help="current of each bias output")
    sizing.set_defaults(function=command_size)
    annotation = commands.add_parser("annotate", help="copies of the schematics with the sized values written in")
    annotation.add_argument("--sizing", default=str(ROOT / "build" / "sizing.json"))
    annotation.add_argument("--output", default=str(ROOT / "build" / "xschem"))
    annotation.set_defaults(function=command_annotate)
    compare = commands.add_parser("compare", help="predicted op-amp, bias or extracted biquad figures against ngspice")
    compare.add_argument("cell", nargs="?", choices=("opamp", "bias", "biquad"), default="opamp")
    compare.add_argument("--target", default=str(ROOT / "targets" / "bandpass_10k_q5.toml"))
    compare.add_argument("--extracted", default=str(ROOT / "build" / "signoff" / "biquad" / "netlists" / "biquad.spice"))
    compare.add_argument("--values", default=str(ROOT / "build" / "signoff" / "biquad" / "spec" / "values.csv"))
    compare.add_argument("--runs", default=str(ROOT / "build" / "runs" / "compare"))
    compare.add_argument("--samples", type=int, default=30)
    compare.add_argument("--workers", type=int, default=3)
    compare.set_defaults(function=command_compare)
    for name, function in (("netlist", command_netlist), ("layout", command_layout)):
        command = commands.add_parser(name, help=f"build/{name}/CELL from its source")
        command.add_argument("cell")
        command.set_defaults(function=function)
    rule = commands.add_parser("rules", help="the project's own layout rules and the margins to LU.b and wide-metal spacing")
    rule.add_argument("cell")
    rule.add_argument("--gds", help="the layout, by default build/gds/CELL.gds")
    rule.set_defaults(function=command_rules)
    sheet = commands.add_parser("datasheet", help="doc/datasheet.rst from the last sign-off run, with Bode plots")
    sheet.add_argument("--run", default=str(ROOT / "build" / "signoff" / "biquad"))
    sheet.add_argument("--output", default=str(ROOT / "doc" / "datasheet.rst"))
    sheet.add_argument("--workers", type=int, default=2)
    sheet.set_defaults(function=command_datasheet)
    commands.add_parser("trim", help="the f0 trim from build/sizing.json: design, predictions and design-time "
                        "benches (lepsizer trim --help)")
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (kit.KitError, netlist.NetlistError, spice.SpiceError, gmid.TableError, target.TargetError,
            annotate.AnnotateError, bias.BiasError, biquad.PassiveError, devices.DeviceError,
            switch.SwitchError, trim.TrimError) as error:
        print(f"lepsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
