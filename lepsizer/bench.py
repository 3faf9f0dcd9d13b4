"""The project's benches as decks for lepsizer.spice, outside sign-off."""

from pathlib import Path

from lepsizer import spice

ROOT = Path(__file__).resolve().parents[1]


def deck(name, bench, netlist, measures=(), process="tt", res="typ", cap="typ", temperature=27, vdd=3.3,
         seed=None, options=None):
    """A bench with the kit's corner sections, the cell netlists and VDD put in.

    netlist is one path or a list of them. A seed selects the mismatch sections and fixes the draw;
    options go on an .options line, as sign-off's [spice] options do.
    """
    mismatch = "_mismatch" if seed is not None else ""
    lines = Path(bench).read_text().splitlines()
    netlists = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    header = [lines[0],
              f".lib cornerMOShv.lib mos_{process}{mismatch}",
              f".lib cornerRES.lib res_{res}{mismatch}",
              f".lib cornerCAP.lib cap_{cap}{mismatch}",
              f".param vdd={vdd}",
              f".temp {temperature}"]
    header += [f".include {Path(path).resolve()}" for path in netlists]
    if seed is not None:
        header.append(f".options seed={seed}")
    if options:
        header.append(f".options {options}")
    return spice.Deck(name, "\n".join(header + lines[1:]) + "\n", measures=tuple(measures))


def opamp_at_tt(netlist, root, samples=30, workers=3):
    """opamp_ac and opamp_dc at tt, and the offsets of opamp_dc over mismatch seeds 1 to samples."""
    benches = ROOT / "benches"
    ac = deck("opamp_ac", benches / "opamp_ac.sp", netlist, measures=("dc_gain_db", "gbw_mhz", "phase_margin_deg"))
    dc = deck("opamp_dc", benches / "opamp_dc.sp", netlist, measures=("idd_ua", "offset_mv"))
    draws = [deck(f"opamp_dc_seed_{seed}", benches / "opamp_dc.sp", netlist, measures=("offset_mv",), seed=seed)
             for seed in range(1, samples + 1)]
    # an operating point that gmin stepping reached counts, as in sign-off
    results = spice.run_all([ac, dc] + draws, workers, root=root, fallback=True)
    figures = dict(results[0].measures)
    figures["idd_ua"] = results[1].measures["idd_ua"]
    figures["offsets_mv"] = [result.measures["offset_mv"] for result in results[2:]]
    return figures


# process, res and cap corner, temperature
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "wcs", "wcs", -40), "ff_hot": ("ff", "bcs", "bcs", 125),
           "ss_hot_fast_rc": ("ss", "bcs", "bcs", 125), "ff_cold_slow_rc": ("ff", "wcs", "wcs", -40)}


def bias_runs(netlists, root, corners=tuple(CORNERS), samples=30, workers=3):
    """bias_dc and bias_gbw at each corner, and bias_dc over mismatch seeds 1 to samples at tt.

    Returns {corner: figures} and the list of sample figures."""
    benches = ROOT / "benches"
    decks = []
    for corner in corners:
        process, res, cap, temperature = CORNERS[corner]
        where = dict(process=process, res=res, cap=cap, temperature=temperature)
        decks.append(deck(f"bias_dc_{corner}", benches / "bias_dc.sp", netlists,
                          ("i_branch1_ua", "i_branch2_ua", "i_branch3_ua", "i_startup_ua", "vcm_v", "idd_bias_ua"), **where))
        decks.append(deck(f"bias_gbw_{corner}", benches / "bias_gbw.sp", netlists, ("gbw_mhz", "wt_mhz"), **where))
    decks += [deck(f"bias_dc_seed_{seed}", benches / "bias_dc.sp", netlists, ("i_branch1_ua", "i_branch2_ua", "i_branch3_ua"),
                   seed=seed) for seed in range(1, samples + 1)]
    results = spice.run_all(decks, workers, root=root, fallback=True)
    figures = {}
    for index, corner in enumerate(corners):
        figures[corner] = dict(results[2 * index].measures) | results[2 * index + 1].measures
    draws = [result.measures for result in results[2 * len(corners):]]
    return figures, draws
