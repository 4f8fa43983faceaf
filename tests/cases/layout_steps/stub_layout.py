# Stand-in layout step: python -m ... DESIGN OUT --engine E writes OUT with its arguments
import sys

design, out, flag, engine = sys.argv[1:5]
assert flag == "--engine"
with open(out, "w") as handle:
    handle.write(f"{design} {engine}\n")
print(f"wrote {out}")
