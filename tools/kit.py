"""SKY130 model header for plain ngspice runs, the same includes that signoff writes."""

import os
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = (None, "low", "high")

STANDARD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBERTY = "libs.ref/sky130_fd_sc_hd/lib"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise FileNotFoundError(f"no sky130A under {root}")
    return kit


def model_files(process, res=None, cap=None, kit=None):
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}, expected one of {', '.join(PROCESSES)}")
    for name, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise ValueError(f"{name} must be low, high or unset, not {level!r}")
    kit = Path(kit) if kit is not None else pdk_root()
    combined = kit / "libs.tech" / "combined"
    continuous = combined / "continuous"

    res_parameter = res or "nom"
    cap_parameter = cap or "nom"
    res_corner = res or "typical"
    cap_corner = cap or "typical"

    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{res_parameter}.spice",
        continuous / f"parameters_cap_{cap_parameter}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / f"{process}.spice",
        combined / "corners" / process / "specialized_cells.spice",
        combined / "rescap" / f"res_{res_corner}__cap_{cap_corner}.spice",
        combined / "rescap" / f"res_{res_corner}__cap_{cap_corner}__lin.spice",
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("kit model files missing: " + ", ".join(missing))
    return files


def header(process, vdd, temp, res=None, cap=None, seed=1, kit=None):
    files = model_files(process, res, cap, kit)
    words = [process, f"{vdd:g} V", f"{temp:g} C"]
    if res:
        words.append(f"res {res}")
    if cap:
        words.append(f"cap {cap}")
    lines = [f"* models at {', '.join(words)}"]

    # mismatch and process spread off, as in a signoff corner run
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")

    lines += [f".include {path}" for path in files]
    lines += [f".option seed={int(seed)}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def corner_header(corner, seed=1, kit=None):
    return header(corner["process"], corner["vdd"], corner["temp"],
                  corner.get("res"), corner.get("cap"), seed, kit)


def standard_cells(kit=None):
    kit = Path(kit) if kit is not None else pdk_root()
    path = kit / STANDARD_CELLS
    if not path.is_file():
        raise FileNotFoundError(path)
    return path


def liberty(name, kit=None):
    kit = Path(kit) if kit is not None else pdk_root()
    path = kit / LIBERTY / f"sky130_fd_sc_hd__{name}.lib"
    if not path.is_file():
        raise FileNotFoundError(path)
    return path
