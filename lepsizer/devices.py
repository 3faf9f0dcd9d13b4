"""Numbers of the kit's devices, read from its ngspice model files."""

import ast
import math
import operator
import re

from lepsizer import kit

PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg}


class DeviceError(ValueError):
    pass


def arithmetic(text):
    """Value of a plain arithmetic expression such as 0.9*1.5E-15."""
    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise DeviceError(f"not a plain number: {text}")
    try:
        return value(ast.parse(text.strip("'{}"), mode="eval").body)
    except SyntaxError:
        raise DeviceError(f"not a plain number: {text}") from None


def parameters(text):
    return {name.lower(): arithmetic(value) for name, value in PARAMETER.findall(text)}


def section(path, name):
    """Text of one .LIB section of a corner file."""
    text = path.read_text()
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise DeviceError(f"section {name} not found in {path.name}")
    return match.group(1)


def mos_mismatch(device):
    """Threshold (V um) and current-factor (1 um) mismatch of one device, per device."""
    prefix = {"sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}.get(device)
    if prefix is None:
        raise DeviceError(f"no mismatch data for {device}")
    values = parameters((kit.models() / "sg13g2_moshv_mismatch.lib").read_text())
    try:
        return values[f"{prefix}_delvto_mm"], values[f"{prefix}_factuo_mm"]
    except KeyError as error:
        raise DeviceError(f"mismatch parameter {error} missing from the kit") from None


def cmim_density(corner="typ"):
    """cap_cmim area capacitance in F/m^2."""
    values = parameters(section(kit.models() / "cornerCAP.lib", f"cap_{corner}"))
    if "cap_carea" not in values:
        raise DeviceError(f"cap_carea missing from cap_{corner}")
    return values["cap_carea"] * 1e12


def rppd_sheet(corner="typ"):
    """rppd sheet resistance in ohm per square."""
    values = parameters(section(kit.models() / "cornerRES.lib", f"res_{corner}"))
    if "rsh_rppd" not in values:
        raise DeviceError(f"rsh_rppd missing from res_{corner}")
    return values["rsh_rppd"]


def rppd_subcircuit():
    """Model file text and the body of the kit's rppd subcircuit."""
    text = (kit.models() / "resistors_mod.lib").read_text()
    match = re.search(r"^\.subckt rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise DeviceError("rppd subcircuit not found in the kit")
    return text, match.group(1)


def rppd_model():
    """Head resistance (ohm m) and total width offset (m) of the rppd subcircuit and its model."""
    text, body = rppd_subcircuit()
    head = re.search(r"rzspec=([-+0-9.eE]+)", body)
    offset = re.search(r"weff=w\+([-+0-9.eE]+)", body)
    # r3_cmc widens the already widened weff once more by its xw (in um)
    model_offset = re.search(r"^\.model res_rppd r3_cmc(?:\n\+.*)*?\n\+xw=([-+0-9.eE]+)", text, re.MULTILINE)
    if head is None or offset is None or model_offset is None:
        raise DeviceError("rppd rzspec, weff or xw not found in the kit")
    return float(head.group(1)), float(offset.group(1)) + float(model_offset.group(1)) * 1e-6


def rppd_resistance(width, length, corner="typ"):
    """Straight rppd body plus its two heads."""
    head, offset = rppd_model()
    return rppd_sheet(corner) * length / (width + offset) + 2 * head / width


def rppd_length(resistance, width, corner="typ"):
    head, offset = rppd_model()
    body = resistance - 2 * head / width
    if body <= 0:
        raise DeviceError(f"{resistance:g} ohm is below the heads of a {width:g} m rppd")
    return body * (width + offset) / rppd_sheet(corner)


def rppd_body_capacitance(resistance, width, units, corner="typ"):
    """Body capacitance of a chain of equal rppd units, summed over both ends of every unit.

    The area and perimeter coefficients come from the kit's rppd subcircuit, the
    same sums its r3_cmc instance makes (area 0.5 (leff + lhead) w and perimeter
    leff + lhead + w at each end, in um^2 and um).
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DeviceError(f"units must be a whole number of at least 1, not {units!r}")
    if not resistance > 0 or not width > 0:
        raise DeviceError("resistance and width must be positive")
    return rppd_chain_capacitance(width, rppd_length(resistance / units, width, corner), units)


def rppd_chain_capacitance(width, length, units):
    """Body capacitance of a chain of equal rppd units, each of the drawn body length."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DeviceError(f"units must be a whole number of at least 1, not {units!r}")
    if not length > 0 or not width > 0:
        raise DeviceError("length and width must be positive")
    _, body = rppd_subcircuit()
    found = {}
    for name in ("cax", "cpx", "lhead"):
        value = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", body, re.MULTILINE)
        if value is None:
            raise DeviceError(f"rppd {name} not found in the kit")
        found[name] = float(value.group(1))
    length = length * 1e6
    head, side = found["lhead"] * 1e6, width * 1e6
    end = found["cax"] * 0.5 * (length + head) * side + found["cpx"] * (length + head + side)
    return 2 * units * end


def rppd_model_values(names, mismatch=False):
    """Values of the res_rppd model card, by name, from the nominal or the mismatch model file."""
    path = kit.models() / ("resistors_mod_mismatch.lib" if mismatch else "resistors_mod.lib")
    text = path.read_text()
    card = re.search(r"^\.model res_rppd r3_cmc\n((?:\+.*\n?)*)", text, re.MULTILINE)
    if card is None:
        raise DeviceError(f"res_rppd model not found in {path.name}")
    found = {}
    for name in names:
        value = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", card.group(1), re.MULTILINE)
        if value is None:
            raise DeviceError(f"res_rppd {name} not found in {path.name}")
        found[name] = float(value.group(1))
    return found


def rppd_temperature_factor(temperature):
    """Body resistance at a temperature over its value at 27 C, from tc1 and tc2 of the kit's model."""
    values = rppd_model_values(("tc1", "tc2"))
    step = temperature - 27
    return 1 + values["tc1"] * step + values["tc2"] * step ** 2


def rppd_mismatch(width, length):
    """Relative sigma (%) of one straight rppd over mismatch: sheet, width and length terms of the kit's model."""
    if not width > 0 or not length > 0:
        raise DeviceError("width and length must be positive")
    values = rppd_model_values(("smm_rsh", "smm_w", "smm_l"), mismatch=True)
    _, offset = rppd_model()
    side, run = (width + offset) * 1e6, length * 1e6
    sheet = values["smm_rsh"] / math.sqrt(side * run)
    across = 100 * values["smm_w"] / (side * math.sqrt(run))
    along = 100 * values["smm_l"] / (run * math.sqrt(side))
    return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)


def cmim_model():
    """Perimeter capacitance (F/m) and temperature coefficients of the cap_cmim core model."""
    text = (kit.models() / "capacitors_mod.lib").read_text()
    card = re.search(r"^\.model cmim_core C \((.*?)\)", text, re.MULTILINE)
    if card is None:
        raise DeviceError("cmim_core model not found in the kit")
    found = {}
    for name in ("CJSW", "TC1", "TC2", "TNOM"):
        value = re.search(rf"\b{name}=([-+0-9.eE]+)", card.group(1))
        if value is None:
            raise DeviceError(f"cmim_core {name} not found in the kit")
        found[name.lower()] = float(value.group(1))
    # CJSW is per um of perimeter, since the subcircuit draws in um with scale=1
    found["cjsw"] *= 1e6
    return found


def cmim_capacitance(width, length, corner="typ", temperature=27.0):
    """One cap_cmim: area and perimeter terms at a corner, with the model's temperature coefficients."""
    if not width > 0 or not length > 0:
        raise DeviceError("width and length must be positive")
    values = cmim_model()
    step = temperature - values["tnom"]
    plain = cmim_density(corner) * width * length + values["cjsw"] * 2 * (width + length)
    return plain * (1 + values["tc1"] * step + values["tc2"] * step ** 2)


def rppd_chain(width, length, units, corner="typ", temperature=27.0):
    """A chain of equal rppd units, each of the drawn body length with its two heads, at a corner.

    The heads have their own temperature coefficient (tc1rc of the kit's model), of the other sign.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DeviceError(f"units must be a whole number of at least 1, not {units!r}")
    head, _ = rppd_model()
    heads = 2 * head / width
    body = rppd_resistance(width, length, corner) - heads
    coefficient = rppd_model_values(("tc1rc",))["tc1rc"]
    return units * (body * rppd_temperature_factor(temperature) + heads * (1 + coefficient * (temperature - 27)))
