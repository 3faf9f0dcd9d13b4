"""Op-amp sizing from the gm/ID tables.

The two-stage Miller op-amp is sized in the order the hand calculation of
doc/opamp.rst follows: input-pair area from the offset budget, Miller
capacitor from the GBW, second stage from the phase margin, mirror load at the
second stage's current density, nulling resistor on the second pole, current
sinks in strong inversion. The predicted gain, GBW, offset sigma and supply
current come from the same tables.
"""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from lepsizer import devices, model
from lepsizer.gmid import CORNERS, Table

MICRO = 1e-6
CORNER_NAMES = {("tt", 27): "tt", ("ss", -40): "ss_cold", ("ff", 125): "ff_hot",
                ("ss", 125): "ss_hot_fast_rc", ("ff", -40): "ff_cold_slow_rc"}


# share of the 1% centre-gain window left to the op-amps' DC gain
GAIN_BUDGET_PCT = 0.25


def gain_target_db(budget_pct=GAIN_BUDGET_PCT):
    """Least op-amp DC gain for which finite gain alone moves the plan's centre gain by budget_pct.

    Rz, Cx and the body capacitance are left out, and the op-amps have no pole,
    so the error is the gain term of D(p), about -2Q/K.
    """
    if not 0 < budget_pct < 100:
        raise ValueError(f"budget of {budget_pct} % is out of range")
    values = dict(model.plan(), Rz1=0.0, Rz2=0.0, Cx=0.0, Cp8=0.0, Cp9=0.0)

    def error(log_gain):
        values.update(model.opamps(10 ** log_gain, math.inf))
        return model.analyse(values).bp_gain_error + budget_pct

    return 20 * brentq(error, 1.0, 7.0, xtol=1e-6)


@dataclass
class Targets:
    vdd: float = 3.3
    bias: float = 5e-6
    tail_ratio: int = 2
    output_ratio: int = 5
    gain_db: float = field(default_factory=gain_target_db)
    gbw: float = 8e6
    gbw_margin: float = 1.12
    phase_margin: float = 60.0
    load_resistance: float = 160e3
    load_capacitance: float = 2e-12
    offset_3sigma: float = 4e-3
    pair_length: float = 2e-6
    pair_sigma: float = 0.95e-3
    pair_finger: float = 5e-6
    # twice the output stage's length: with 1 um the Monte Carlo study's 95% bound of offset sigma left
    # under 10% of the 5 mV window at the cold corners
    load_length: float = 2e-6
    # the output stage's length; the load takes its own, at the output stage's VGS
    second_length: float = 1e-6
    load_finger: float = 5e-6
    # p2 placed this many times above the GBW before the nulling zero helps
    second_pole_ratio: float = 2.5
    sink_length: float = 4e-6
    sink_finger: float = 2e-6
    sink_gm_id: float = 6.0
    zero_width: float = 0.5e-6


@dataclass
class Device:
    name: str
    model: str
    width: float
    length: float
    fingers: int

    def line(self):
        return f"{self.name} {self.model} w={self.width / MICRO:g}u l={self.length / MICRO:g}u ng={self.fingers}"


@dataclass
class Sizing:
    devices: dict = field(default_factory=dict)
    miller_side: float = 0.0
    zero_width: float = 0.0
    zero_length: float = 0.0
    predicted: dict = field(default_factory=dict)
    corners: dict = field(default_factory=dict)


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def gm_id_at(table, length, id_w, vds):
    """gm/ID at which the table's ID/W equals id_w (ID/W falls as gm/ID rises)."""
    low, high = table.gm_id_range(length, vds)
    if not table.id_w(length, high, vds) <= id_w <= table.id_w(length, low, vds):
        raise ValueError(f"ID/W {id_w:g} A/m is off the {table.device} table at L={length:g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.id_w(length, middle, vds) > id_w:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def point(table, length, width, current, vds):
    gm_id = gm_id_at(table, length, current / width, vds)
    values = table.lookup(length, gm_id, vds)
    gm = gm_id * current
    return {"gm_id": gm_id, "gm": gm, "gds": gm / values["gm_gds"], "cgg": values["cgg_w"] * width,
            "vgs": values["vgs"], "vdsat": values["vdsat"]}


def size_opamp(targets=None, nmos=None, pmos=None):
    targets = targets or Targets()
    nmos = nmos or Table.load("sg13_hv_nmos")
    pmos = pmos or Table.load("sg13_hv_pmos")
    sizing = Sizing()
    tail = targets.tail_ratio * targets.bias
    branch = tail / 2
    second = targets.output_ratio * targets.bias
    avt_n, _ = devices.mos_mismatch("sg13_hv_nmos")
    avt_p, _ = devices.mos_mismatch("sg13_hv_pmos")

    # input pair from the offset budget
    area = 2 * (avt_n * MICRO / targets.pair_sigma) ** 2 / MICRO ** 2
    pair_width = round_up(area * MICRO ** 2 / targets.pair_length, 2 * targets.pair_finger)
    pair = point(nmos, targets.pair_length, pair_width, branch, 1.6)

    # Miller capacitor from the GBW
    gbw = targets.gbw * targets.gbw_margin
    miller = pair["gm"] / (2 * math.pi * gbw)
    side = round_up(math.sqrt(miller / devices.cmim_density()), MICRO)
    miller = devices.cmim_density() * side ** 2

    # second stage from the second pole; its gate loads the first stage
    gate = 0.0
    for _ in range(20):
        gm_second = targets.second_pole_ratio * 2 * math.pi * gbw * (targets.load_capacitance + gate)
        gm_id = gm_second / second
        width = second / pmos.id_w(targets.second_length, gm_id, 1.6)
        gate = pmos.lookup(targets.second_length, gm_id, 1.6)["cgg_w"] * width
    second_width = round_up(width, targets.output_ratio * 2 * targets.load_finger)
    stage2 = point(pmos, targets.second_length, second_width, second, 1.6)
    load_width = load_width_for(pmos, targets, stage2, second_width, branch)
    load = point(pmos, targets.load_length, load_width, branch, 0.8)

    # nulling zero onto the second pole
    first_node = stage2["cgg"]
    zero = (1 + (targets.load_capacitance + first_node) / miller) / stage2["gm"]
    zero_length = round_up(devices.rppd_length(zero, targets.zero_width), MICRO)
    zero = devices.rppd_resistance(targets.zero_width, zero_length)

    # sinks in strong inversion, unit width per IBIAS
    sink_width = round_up(targets.bias / nmos.id_w(targets.sink_length, targets.sink_gm_id, 0.8),
                          2 * targets.sink_finger)
    fingers = lambda width, finger: max(1, round(width / finger))
    sizing.devices = {
        "XM1": Device("XM1", "sg13_hv_nmos", pair_width, targets.pair_length, fingers(pair_width, targets.pair_finger)),
        "XM3": Device("XM3", "sg13_hv_pmos", load_width, targets.load_length, fingers(load_width, targets.load_finger)),
        "XM6": Device("XM6", "sg13_hv_pmos", second_width, targets.second_length, fingers(second_width, targets.load_finger)),
        "XM7": Device("XM7", "sg13_hv_nmos", sink_width, targets.sink_length, fingers(sink_width, targets.sink_finger)),
    }
    for name, partner in (("XM2", "XM1"), ("XM4", "XM3")):
        device = sizing.devices[partner]
        sizing.devices[name] = Device(name, device.model, device.width, device.length, device.fingers)
    for name, ratio in (("XM5", targets.tail_ratio), ("XM8", targets.output_ratio)):
        sizing.devices[name] = Device(name, "sg13_hv_nmos", ratio * sink_width, targets.sink_length,
                                      ratio * sizing.devices["XM7"].fingers)
    sizing.miller_side = side
    sizing.zero_width = targets.zero_width
    sizing.zero_length = zero_length

    # predictions at tt
    offset_pair = math.sqrt(2) * avt_n * MICRO / math.sqrt(pair_width * targets.pair_length)
    offset_load = (load["gm"] / pair["gm"]) * math.sqrt(2) * avt_p * MICRO / math.sqrt(load_width * targets.load_length)
    sizing.predicted = {
        "gm1_us": pair["gm"] / MICRO, "gm1_id": pair["gm_id"], "gm3_us": load["gm"] / MICRO,
        "gm6_us": stage2["gm"] / MICRO, "gm6_id": stage2["gm_id"],
        "miller_pf": miller * 1e12, "zero_kohm": zero / 1e3,
        "gbw_mhz": pair["gm"] / (2 * math.pi * miller) / 1e6,
        "second_pole_mhz": stage2["gm"] / (2 * math.pi * (targets.load_capacitance + first_node)) / 1e6,
        "offset_sigma_mv": math.hypot(offset_pair, offset_load) * 1e3,
        "offset_pair_mv": offset_pair * 1e3, "offset_load_mv": offset_load * 1e3,
        "supply_ua": (1 + targets.tail_ratio + targets.output_ratio) * targets.bias / MICRO,
    }
    sizing.predicted["phase_margin_deg"] = phase_margin(sizing.predicted, stage2, miller, zero, first_node, targets)
    for corner, temperature in CORNERS:
        sizing.corners[CORNER_NAMES[(corner, temperature)]] = gain_db(
            sizing, targets, Table.load("sg13_hv_nmos", corner, temperature),
            Table.load("sg13_hv_pmos", corner, temperature))
    sizing.predicted["dc_gain_db"] = sizing.corners["tt"]
    sizing.predicted["gain_target_db"] = targets.gain_db
    return sizing


def load_width_for(pmos, targets, stage2, second_width, branch):
    """Load width at which the diode's VGS equals the output stage's, so that no systematic offset is left."""
    if targets.load_length == targets.second_length:
        return second_width / targets.output_ratio
    wanted = stage2["vgs"]
    low, high = pmos.gm_id_range(targets.load_length, 0.8)
    gm_id = brentq(lambda value: pmos.vgs(targets.load_length, value, 0.8) - wanted, low, high)
    return round_up(branch / pmos.id_w(targets.load_length, gm_id, 0.8), 2 * targets.load_finger)


def phase_margin(predicted, stage2, miller, zero, first_node, targets):
    """Dominant pole at DC, second pole, nulling zero and the pole of Rz with the first node."""
    unity = predicted["gbw_mhz"] * 1e6
    second = predicted["second_pole_mhz"] * 1e6
    nulling = 1 / (2 * math.pi * miller * (zero - 1 / stage2["gm"]))
    third = 1 / (2 * math.pi * zero * first_node)
    return (90 - math.degrees(math.atan(unity / second)) + math.degrees(math.atan(unity / nulling))
            - math.degrees(math.atan(unity / third)))


def gain_db(sizing, targets, nmos, pmos):
    """DC gain gm1 (ro2 || ro4) gm6 (ro6 || ro8 || RL) with the corner's tables."""
    branch = targets.tail_ratio * targets.bias / 2
    second = targets.output_ratio * targets.bias
    devices_ = sizing.devices
    pair = point(nmos, devices_["XM2"].length, devices_["XM2"].width, branch, 1.6)
    load = point(pmos, devices_["XM4"].length, devices_["XM4"].width, branch, 0.8)
    stage2 = point(pmos, devices_["XM6"].length, devices_["XM6"].width, second, 1.6)
    sink = point(nmos, devices_["XM8"].length, devices_["XM8"].width, second, 1.6)
    first = pair["gm"] / (pair["gds"] + load["gds"])
    output = stage2["gm"] / (stage2["gds"] + sink["gds"] + 1 / targets.load_resistance)
    return 20 * math.log10(first * output)


def report(sizing):
    lines = ["Op-amp sizing", ""]
    lines += [device.line() for _, device in sorted(sizing.devices.items())]
    lines.append(f"XC1 cap_cmim w={sizing.miller_side / MICRO:g}u l={sizing.miller_side / MICRO:g}u")
    lines.append(f"XR1 rppd w={sizing.zero_width / MICRO:g}u l={sizing.zero_length / MICRO:g}u")
    lines.append("")
    lines += [f"{name} = {value:.4g}" for name, value in sizing.predicted.items()]
    lines += [f"dc_gain_db {corner} = {value:.4g}" for corner, value in sizing.corners.items()]
    return "\n".join(lines)


def worst_gain(sizing):
    if not sizing.corners:
        raise ValueError("no corner gains")
    corner = min(sizing.corners, key=sizing.corners.get)
    return corner, sizing.corners[corner]


def opamp_instances(sizing):
    """Attribute strings of the op-amp schematic, by xschem instance name, for build/sizing.json."""
    instances = {}
    for name, device in sorted(sizing.devices.items()):
        # the netlist name carries the X of spiceprefix
        instances[name.removeprefix("X")] = {"w": f"{device.width / MICRO:g}u", "l": f"{device.length / MICRO:g}u",
                                             "ng": str(device.fingers)}
    # rppd and cap_cmim are drawn in metres
    instances["R1"] = {"w": f"{sizing.zero_width / MICRO:g}e-6", "l": f"{sizing.zero_length / MICRO:g}e-6"}
    instances["C1"] = {"w": f"{sizing.miller_side / MICRO:g}e-6", "l": f"{sizing.miller_side / MICRO:g}e-6"}
    return instances
