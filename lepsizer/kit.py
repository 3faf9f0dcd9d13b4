"""Locations in the IHP SG13G2 kit, checked before any tool is started."""

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(pdk_root) / kit
    if not (path / "libs.tech").is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT={pdk_root} (no {path / 'libs.tech'})")
    return path


def tech(kit=KIT):
    return root(kit) / "libs.tech"


def models(kit=KIT):
    path = tech(kit) / "ngspice" / "models"
    if not (path / "cornerMOShv.lib").is_file():
        raise KitError(f"ngspice models of {kit} not found in {path}")
    return path


def spiceinit(kit=KIT):
    path = tech(kit) / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def xschemrc(kit=KIT):
    path = tech(kit) / "xschem" / "xschemrc"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def klayout_python(kit=KIT):
    paths = [tech(kit) / "klayout" / "python",
             tech(kit) / "klayout" / "python" / "pycell4klayout-api" / "source" / "python"]
    for path in paths:
        if not path.is_dir():
            raise KitError(f"PCell folder {path} is missing")
    return paths


def installed(*tools, kit=KIT):
    """Whether the kit's PCell folders and the named tools are here."""
    try:
        klayout_python(kit)
        for name in tools:
            tool(name)
    except KitError:
        return False
    return True


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise KitError(f"{name} is not on PATH")
    return path


def environment(kit=KIT):
    """Environment for a kit tool: PDK and PDK_ROOT set for this kit."""
    env = dict(os.environ)
    env["PDK"] = kit
    env["PDK_ROOT"] = str(root(kit).parent)
    return env


TOOLS = ("xschem", "ngspice", "klayout", "magic", "netgen", "signoff")


def preflight(tools=TOOLS, kit=KIT):
    """Every tool of the build and every kit folder it reads, or KitError naming the first missing."""
    for name in tools:
        tool(name)
    models(kit)
    spiceinit(kit)
    xschemrc(kit)
    klayout_python(kit)


def main(argv=None):
    import sys
    tools = (sys.argv[1:] if argv is None else argv) or TOOLS
    try:
        preflight(tools)
    except KitError as error:
        print(f"kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
