"""xschem symbol of lp1m from its netlist"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from boxbiq.views.xschem_symbol import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
