"""Deck lines that several benches share: the kit's primary model set
(libs.tech/ngspice), and the converter's power-up state.

The set's own ss and ff entries load typical R and C, so each corner is
built here from its FET file and the matching r+c pair.
"""

import os
from pathlib import Path

CORNERS = {
    "tt": ("tt", "res_typical__cap_typical"),
    "ss": ("ss", "res_high__cap_high"),
    "ff": ("ff", "res_low__cap_low"),
}


def model_folder(name="ngspice"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.tech" / name
    if not (folder / "sky130.lib.spice").is_file():
        raise RuntimeError(f"no model set under {folder}")
    return folder


def primary_lines(corner, temp, vdd):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    fets, passives = CORNERS[corner]
    return model_lines(fets, passives, temp, vdd)


def model_lines(fets, passives, temp, vdd):
    """Any FET corner against any r+c pair, as the crossings of the corners need."""
    folder = model_folder()
    files = [
        folder / "corners" / f"{fets}.spice",
        folder / "r+c" / f"{passives}.spice",
        folder / "r+c" / f"{passives}__lin.spice",
        folder / "corners" / fets / "specialized_cells.spice",
    ]
    return header(files, [], temp, vdd)


def combined_lines(fets, passives, temp, vdd):
    """The same crossing on the combined set that signoff loads, in the order
    of signoff's own header. There res_xhigh_po keeps no temperature
    coefficient."""
    folder = model_folder("combined")
    res, cap = (part.split("_", 1)[1] for part in passives.split("__"))
    names = {"typical": "nom"}
    continuous = folder / "continuous"
    files = [
        continuous / f"parameters_fet_{fets}.spice",
        continuous / f"parameters_res_{names.get(res, res)}.spice",
        continuous / f"parameters_cap_{names.get(cap, cap)}.spice",
        *(continuous / f"models_{kind}.spice"
          for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
        folder / "corners" / f"{fets}.spice",
        folder / "corners" / fets / "specialized_cells.spice",
        folder / "rescap" / f"{passives}.spice",
        folder / "rescap" / f"{passives}__lin.spice",
    ]
    return header(files, ["corner_factor", "process_mc_factor", "mismatch_factor"], temp, vdd)


def header(files, factors, temp, vdd):
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"missing model file {path}")
    return [
        ".param mc_mm_switch=0",
        ".param mc_pr_switch=0",
        *(f".param {name}=1" for name in factors),
        *(f'.include "{path}"' for path in files),
        f".temp {float(temp):g}",
        f".param vdd={float(vdd):g}",
    ]


def converter_power_up(instance, vdd):
    """.ic line of the converter's power-up state. The ring and the non-overlap
    generator run before en, so the converter has been dumping with vr at 0:
    Cb empty, and comp and the pfet gate at vdd because Cc hangs from vdd. An
    operating point would leave x near 1.4 V instead, which the dumps alone
    take up to 2 us to bring down."""
    return f".ic v({instance}.x)=0 v({instance}.comp)={vdd} v({instance}.gate)={vdd}"
