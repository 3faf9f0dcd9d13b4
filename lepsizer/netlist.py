"""xschem netlisting into the subcircuit that sign-off reads, and the reader of such netlists."""

import dataclasses
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from lepsizer import kit

MODELS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}
UNNAMED = re.compile(r"^#?net\d+$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nets: tuple
    model: str
    params: dict

    def value(self, key, default=None):
        if key in self.params:
            return self.params[key]
        if default is None:
            raise NetlistError(f"{self.name} has no {key}=")
        return default


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list

    def device(self, name):
        return next(one for one in self.devices if one.name == name)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"cannot read the number '{text}'")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIX.get(suffix, 1.0)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, each with its first line number."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: a continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line:
            joined.append((number_, line))
    return joined


def parse(text, source="netlist"):
    """{name: Subcircuit} of every .subckt in the text."""
    found, current = {}, None
    for line_number, line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        where = f"{source}:{line_number}"
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subcircuit(words[1], ports, [])
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif card == ".end":
            break
        elif card.startswith("x") and current is not None:
            current.devices.append(_device(words, where))
        else:
            raise NetlistError(f"{where}: cannot read '{line[:60]}'")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return found


def _device(words, where):
    positional = [word for word in words[1:] if "=" not in word]
    pairs = [word for word in words[1:] if "=" in word]
    if len(positional) < 2:
        raise NetlistError(f"{where}: {words[0]} has no nets or no model")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: cannot read '{pair}' of {words[0]}")
        try:
            params[key.lower()] = number(value.strip("'\"{}"))
        except NetlistError as error:
            raise NetlistError(f"{where}: {words[0]}: {error}") from None
    return Device(words[0], tuple(positional[:-1]), positional[-1], params)


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    circuits = parse(path.read_text(errors="replace"), path.name)
    if cell not in circuits:
        names = ", ".join(circuits) or "none"
        raise NetlistError(f"{path} has no .subckt {cell} (subcircuits: {names})")
    if not circuits[cell].devices:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    return circuits[cell]




def check(text, cell):
    """Names of the devices of subcircuit CELL, or NetlistError unless all are known kit devices."""
    circuits = parse(text)
    if cell not in circuits:
        raise NetlistError(f"netlist holds no .subckt {cell}")
    circuit = circuits[cell]
    if not circuit.devices:
        raise NetlistError(f"{cell} holds no devices")
    # our own cells, netlisted with the top cell, count like kit devices
    pins = dict(MODELS)
    pins.update({name: len(other.ports) for name, other in circuits.items() if name != cell})
    for device in circuit.devices:
        if device.model not in pins:
            raise NetlistError(f"unknown device in {cell}: {device.name} {device.model}")
        if len(device.nets) != pins[device.model]:
            raise NetlistError(f"{device.name} has {len(device.nets)} nets, {device.model} needs {pins[device.model]}")
        for net in device.nets:
            if UNNAMED.match(net):
                raise NetlistError(f"{device.name} has an unconnected pin ({net})")
    return [device.name for device in circuit.devices]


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
                   # symbols of our own cells sit beside the schematic
                   "--tcl", f"set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :{schematic.parent}",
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
