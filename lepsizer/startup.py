"""Post script of bias_tran: the running operating point must carry the predicted branch current.

Exits non-zero, and so fails the run, when i_running_ua lies outside half to
twice the branch current that build/sizing.json predicts for the corner.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

LOW, HIGH = 0.5, 2.0
VALUE = re.compile(r"^\s*i_running_ua\s*=\s*(\S+)\s*$", re.MULTILINE)


class StartupError(ValueError):
    pass


def running_current(log):
    found = VALUE.findall(log)
    if not found:
        raise StartupError("the run printed no i_running_ua")
    try:
        value = float(found[-1])
    except ValueError:
        raise StartupError(f"i_running_ua = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise StartupError(f"i_running_ua = {found[-1]} is not finite")
    return value


def predicted_current(sizing, corner):
    path = Path(sizing)
    if not path.is_file():
        raise StartupError(f"{path} is missing; run lepsizer size")
    try:
        record = json.loads(path.read_text())
        value = record["bias"]["predicted"]["branch_ua"][corner]
    except json.JSONDecodeError as error:
        raise StartupError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError):
        raise StartupError(f"{path} predicts no branch current at corner {corner}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
        raise StartupError(f"{path}: the predicted branch current at {corner} is {value!r}")
    return float(value)


def check(log, sizing, corner):
    """Running over predicted current, or StartupError outside half to twice."""
    running = running_current(log)
    predicted = predicted_current(sizing, corner)
    ratio = running / predicted
    if not LOW <= ratio <= HIGH:
        raise StartupError(f"the running operating point carries {running:.4g} uA at {corner}, "
                           f"{ratio:.3g} times the predicted {predicted:.4g} uA")
    return ratio


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sizing = Path(argv[1]) if len(argv) > 1 else Path("build") / "sizing.json"
    try:
        if not corner:
            raise StartupError("SIGNOFF_CORNER is not set")
        log = folder / "run.log"
        if not log.is_file():
            raise StartupError(f"{log} is missing")
        ratio = check(log.read_text(errors="replace"), sizing, corner)
    except StartupError as error:
        print(f"startup check failed: {error}", file=sys.stderr)
        return 1
    print(f"running_over_predicted = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
