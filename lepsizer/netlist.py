"""Netlist an xschem schematic into the subcircuit that sign-off reads."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

from lepsizer import kit

MODELS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}
UNNAMED = re.compile(r"^#?net\d+$")
SIZE = re.compile(r"^([A-Za-z]\w*)=([-+0-9.eE]+[a-zA-Z]*)$")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(RuntimeError):
    pass


def value(text):
    """A SPICE number such as 60u, 0.5e-6 or 1meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if match is None:
        raise NetlistError(f"not a number: {text}")
    suffix = match.group(2).lower()
    scale = next((SUFFIXES[key] for key in sorted(SUFFIXES, key=len, reverse=True) if suffix.startswith(key)), None)
    if suffix and scale is None:
        raise NetlistError(f"unknown scale in {text}")
    return float(match.group(1)) * (scale or 1.0)


def devices(text):
    """Instance name to its numeric parameters, from a checked netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[0]] = {key: value(number) for key, number in
                               (word.split("=", 1) for word in words if "=" in word)}
    return found


def check(text, cell):
    """Raise NetlistError unless text is one subcircuit CELL of known kit devices."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    if not lines or lines[0].split()[:2] != [".subckt", cell]:
        raise NetlistError(f"netlist does not start with .subckt {cell}")
    if lines[-1].lower() != ".ends":
        raise NetlistError(f"netlist of {cell} does not end with .ends")
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] not in "xX":
            raise NetlistError(f"unexpected line in {cell}: {line}")
        model = next((word for word in words if word in MODELS), None)
        if model is None:
            raise NetlistError(f"unknown device in {cell}: {line}")
        position = words.index(model)
        if position - 1 != MODELS[model]:
            raise NetlistError(f"{words[0]} has {position - 1} nets, {model} needs {MODELS[model]}")
        for net in words[1:position]:
            if UNNAMED.match(net):
                raise NetlistError(f"{words[0]} has an unconnected pin ({net})")
        for word in words[position + 1:]:
            if not SIZE.match(word):
                raise NetlistError(f"unparsed parameter {word} of {words[0]}")
        devices.append(words[0])
    if not devices:
        raise NetlistError(f"{cell} holds no devices")
    return devices


def build(schematic, output):
    schematic = Path(schematic).resolve()
    output = Path(output)
    cell = schematic.stem
    if not schematic.is_file():
        raise NetlistError(f"schematic {schematic} not found")
    rcfile = kit.xschemrc()
    xschem = kit.tool("xschem")
    output.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="xschem_", dir=output.parent) as work:
        # xschem writes its user folder under HOME, which may be empty in CI
        env = kit.environment()
        env["HOME"] = work
        Path(work, ".xschem").mkdir()
        command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                   "--tcl", "set top_is_subckt 1; set undo_type memory",
                   "-o", work, str(schematic)]
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
        netlist = Path(work) / f"{cell}.spice"
        if result.returncode != 0 or not netlist.is_file():
            raise NetlistError(f"xschem failed on {schematic}:\n{result.stderr[-2000:]}")
        text = netlist.read_text()
        missing = [line for line in text.splitlines() if "IS MISSING" in line]
        if missing:
            raise NetlistError(f"xschem could not find a symbol of {schematic}: {missing[0].strip('* ')}")
        check(text, cell)
        partial = output.with_suffix(".partial")
        partial.write_text(text)
        partial.replace(output)
    return output


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lepsizer.netlist SCHEMATIC OUTPUT", file=sys.stderr)
        return 2
    try:
        build(argv[0], argv[1])
    except (kit.KitError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
