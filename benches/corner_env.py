# Corner environment for command benches

import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = "asap7/models/osdi/bsimcmg.osdi"

# name: (model, vdd, temp, rscale, cscale)
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.00, 1.00),
    "ss_hot": ("SS", 0.665, 125, 1.15, 1.15),
    "ss_cold": ("SS", 0.665, -40, 0.85, 1.15),
    "ff_cold": ("FF", 0.735, -40, 0.85, 0.85),
    # crossed corners, outside sign-off
    "ff_hot_lv": ("FF", 0.665, 125, 1.00, 1.00),
    "ss_hot_rc_low": ("SS", 0.665, 125, 0.85, 0.85),
    "ss_cold_rc_low": ("SS", 0.665, -40, 0.85, 0.85),
    "ff_cold_rc_high": ("FF", 0.735, -40, 1.15, 1.15),
}


@dataclass
class CornerEnv:
    corner: str
    vdd: float
    wire_scale: float
    header: Path
    netlist: Path
    workdir: Path


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not (Path(root) / OSDI).is_file():
        sys.exit(f"corner_env: no BSIM-CMG model under {root}")
    return root


def write_spiceinit(workdir):
    (workdir / ".spiceinit").write_text(f"osdi {pdk_root()}/{OSDI}\nset num_threads=1\n")


def load(corner, cells, bench):
    """Takes the corner from signoff's environment, or builds it for a run outside signoff."""
    if corner is None:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                sys.exit(f"corner_env: {name} is not set; pass --corner to run outside signoff")
        workdir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                sys.exit(f"corner_env: {path} is missing")
        write_spiceinit(workdir)
        return CornerEnv(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                         float(os.environ.get("SIGNOFF_WIRE_SCALE", "1.0")), header, netlist, workdir)

    if corner not in CORNERS:
        sys.exit(f"corner_env: unknown corner {corner}")
    model, vdd, temp, rscale, cscale = CORNERS[corner]
    wire_scale = float(os.environ.get("WIRE_SCALE", "1.0"))
    workdir = ROOT / "build" / bench / (corner if wire_scale == 1.0 else f"{corner}_wire{wire_scale:g}")
    workdir.mkdir(parents=True, exist_ok=True)

    # header as signoff writes it
    header = workdir / "header.spice"
    header.write_text(
        f"* {corner}\n"
        f".include {pdk_root()}/asap7/models/ngspice/7nm_{model}.pm\n"
        ".option seed=1\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
        f".param rscale={rscale}\n"
        f".param cscale={cscale}\n"
        f".param wire_scale={wire_scale}\n")

    # netlist of the listed cells
    netlist = workdir / "cells.spice"
    parts = [f"* The cells of bench {bench}\n"]
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            sys.exit(f"corner_env: {path} is missing")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    write_spiceinit(workdir)
    return CornerEnv(corner, vdd, wire_scale, header, netlist, workdir)
