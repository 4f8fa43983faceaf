# Stand-in layout step that fails
import sys

print("error: stand-in layout step failing on purpose", file=sys.stderr)
sys.exit(3)
