# Stand-in template step: writes its out file with the sizing (and cell) it was given
import sys

if not globals().get("sizing") or not globals().get("out"):
    print("error: needs -rd sizing=... -rd out=...", file=sys.stderr)
    sys.exit(1)
told = f" for {cell}" if globals().get("cell") else ""  # noqa: F821
with open(out, "w") as handle:  # noqa: F821
    handle.write(f"templates of {sizing}{told}\n")  # noqa: F821
print(f"wrote {out}")  # noqa: F821
