"""Netlist cases of compare_wiring (run from the project's root to write them)"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "* test input of scripts/compare_wiring.py, written by tests/cases/compare_wiring/make_cases.py\n"


def netlist(c1n_ff=145.5):
    lines = [HEADER, ".subckt lp1m VDD VSS INP INN OUTP OUTN IBIAS\n",
             "Cw0 a1n o1p 100f\n", f"Cw1 o1p a1n {c1n_ff - 100:.4f}f\n",
             "Cw2 a1p o1n 1.455e-13\n", "Cw3 a2n OUTP 146.7f\n", "Cw4 OUTN a2p 1.467e-13\n",
             "Cw5 a1n VSS 140f\n", ".ends lp1m\n"]
    return "".join(lines)


def main():
    (HERE / "good.spice").write_text(netlist())
    (HERE / "just_inside.spice").write_text(netlist(145.5 * 1.099))
    (HERE / "just_past.spice").write_text(netlist(145.5 * 1.101))
    (HERE / "low_past.spice").write_text(netlist(145.5 * 0.899))
    (HERE / "garbled.spice").write_text(HEADER + "Cw0 a1n o1p lots\n")
    (HERE / "no_caps.spice").write_text(HEADER + ".subckt lp1m VDD VSS\n.ends lp1m\n")
    print(f"wrote the cases into {HERE}")


if __name__ == "__main__":
    main()
