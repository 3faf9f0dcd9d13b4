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
