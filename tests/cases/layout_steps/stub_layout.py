# Stand-in layout step: python -m ... DESIGN OUT [--cell CELL] --engine E writes OUT with its arguments
import sys

design, out, *options = sys.argv[1:]
named = dict(zip(options[::2], options[1::2]))
assert set(named) <= {"--cell", "--engine"} and len(options) == 2 * len(named), options
with open(out, "w") as handle:
    handle.write(" ".join([design, named["--engine"]] + ([named["--cell"]] if "--cell" in named else [])) + "\n")
print(f"wrote {out}")
