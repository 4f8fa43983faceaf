"""Figures of the op bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from name_values import RawError, read_values  # noqa: E402

RAW = "op_raw.txt"
ALWAYS = ("vdd_v", "idd_a", "voutp_v", "voutn_v", "schematic_probes")
BRANCHES = ("ibr_ota1_a", "ibr_ota2_a", "ibr_mirror_a", "ibr_ibias_a", "ibr_divider_a")
PROBES = BRANCHES + ("vcm_v",)


def read_raw(path):
    """The values of the deck's raw file, by name; every line must be 'name = number'."""
    values = read_values(path)

    # check the set of names against the probe switch
    missing = [name for name in ALWAYS if name not in values]
    if missing:
        raise RawError(f"{path}: missing {', '.join(missing)}")
    probes = values["schematic_probes"]
    if probes not in (0.0, 1.0):
        raise RawError(f"{path}: schematic_probes is {probes:g}, neither 0 nor 1")
    expected = ALWAYS + (PROBES if probes else ())
    missing = [name for name in expected if name not in values]
    unknown = [name for name in values if name not in expected]
    if missing or unknown:
        raise RawError(f"{path}: " + "; ".join(part for part in (
            missing and f"missing {', '.join(missing)}", unknown and f"unknown {', '.join(unknown)}") if part))

    # refuse a supply current that is not positive
    # The deck prints -i(vdd), so a working block draws a positive current. A dead block or a flipped sign
    # would otherwise pass the upper limit of supply_current.
    idd = values["idd_a"]
    if not idd > 0:
        raise RawError(f"{path}: idd_a is {idd:g} A, not a positive supply current")
    return values


def figures(values):
    """The bench's figures in the limits file's units (mA, mV)."""
    outp, outn = values["voutp_v"], values["voutn_v"]
    vos_mv = (outp - outn) * 1e3
    vocm_mv = (outp + outn) / 2 * 1e3
    result = {
        "idd_ma": values["idd_a"] * 1e3,
        "vos_mv": vos_mv,
        "vos_abs_mv": abs(vos_mv),
        "vocm_mv": vocm_mv,
        "vocm_err_mv": abs(vocm_mv - values["vdd_v"] / 2 * 1e3),
    }
    if values["schematic_probes"]:
        result["idd_branches_ma"] = sum(values[name] for name in BRANCHES) * 1e3
        for name in BRANCHES:
            result["idd_" + name[len("ibr_"):-len("_a")] + "_ma"] = values[name] * 1e3
        result["vcm_ref_mv"] = values["vcm_v"] * 1e3
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: op_figures.py [RAW_FILE]", file=sys.stderr)
        return 2

    # signoff starts post-scripts in the project's root, while the deck writes in its run folder
    path = Path(argv[0] if argv else RAW)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path

    try:
        result = figures(read_raw(path))
    except RawError as error:
        print(f"op_figures: error: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
