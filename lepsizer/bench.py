"""The project's benches as decks for lepsizer.spice, outside sign-off."""

from pathlib import Path

from lepsizer import spice

ROOT = Path(__file__).resolve().parents[1]


def deck(name, bench, netlist, measures=(), process="tt", res="typ", cap="typ", temperature=27, vdd=3.3,
         seed=None):
    """A bench with the kit's corner sections, the cell netlist and VDD put in.

    A seed selects the mismatch sections and fixes the draw.
    """
    mismatch = "_mismatch" if seed is not None else ""
    lines = Path(bench).read_text().splitlines()
    header = [lines[0],
              f".lib cornerMOShv.lib mos_{process}{mismatch}",
              f".lib cornerRES.lib res_{res}{mismatch}",
              f".lib cornerCAP.lib cap_{cap}{mismatch}",
              f".param vdd={vdd}",
              f".temp {temperature}",
              f".include {Path(netlist).resolve()}"]
    if seed is not None:
        header.append(f".options seed={seed}")
    return spice.Deck(name, "\n".join(header + lines[1:]) + "\n", measures=tuple(measures))


def opamp_at_tt(netlist, root, samples=30, workers=3):
    """opamp_ac and opamp_dc at tt, and the offsets of opamp_dc over mismatch seeds 1 to samples."""
    benches = ROOT / "benches"
    ac = deck("opamp_ac", benches / "opamp_ac.sp", netlist, measures=("dc_gain_db", "gbw_mhz", "phase_margin_deg"))
    dc = deck("opamp_dc", benches / "opamp_dc.sp", netlist, measures=("idd_ua", "offset_mv"))
    draws = [deck(f"opamp_dc_seed_{seed}", benches / "opamp_dc.sp", netlist, measures=("offset_mv",), seed=seed)
             for seed in range(1, samples + 1)]
    results = spice.run_all([ac, dc] + draws, workers, root=root)
    figures = dict(results[0].measures)
    figures["idd_ua"] = results[1].measures["idd_ua"]
    figures["offsets_mv"] = [result.measures["offset_mv"] for result in results[2:]]
    return figures
