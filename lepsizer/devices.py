"""Numbers of the kit's devices, read from its ngspice model files."""

import ast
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


def rppd_model():
    """Head resistance (ohm m) and total width offset (m) of the rppd subcircuit and its model."""
    text = (kit.models() / "resistors_mod.lib").read_text()
    match = re.search(r"^\.subckt rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise DeviceError("rppd subcircuit not found in the kit")
    body = match.group(1)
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
