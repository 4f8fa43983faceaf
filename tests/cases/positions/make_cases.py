"""Broken limits files for tests/test_positions.py, written from signoff/lp1m.limits.toml.

    python tests/cases/positions/make_cases.py
"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
SOURCE = (HERE.parents[2] / "signoff" / "lp1m.limits.toml").read_text()
HEAD = "# Written by tests/cases/positions/make_cases.py from signoff/lp1m.limits.toml: {}.\n"

CASES = {
    "garbled.toml": ("cut short inside a table header", SOURCE[:200] + "\n[[spec]\nname = "),
    "no_noise_row.toml": ("the noise row removed", re.sub(r'\[\[spec\]\]\nname = "noise"\n(?:[^\[].*\n)*', "", SOURCE)),
    "two_q_rows.toml": ("the q row twice", SOURCE + '\n[[spec]]\nname = "q_again"\nfigure = "ac.q"\nmin = 0.6\nmax = 0.8\n'),
    "text_bound.toml": ("the noise row's bound in words", SOURCE.replace("max = 150\n", 'max = "150"\n')),
}

for name, (what, text) in CASES.items():
    (HERE / name).write_text(HEAD.format(what) + text)
    print(f"wrote {name}")
