"""Run folders and revisions for the plot scripts"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def post_figures(path: Path, wanted) -> dict:
    """The post-script's 'name = number' lines of one run; each name in wanted must be there."""
    out = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals:
            raise ValueError(f"{path}:{number}: not 'name = number': {line!r}")
        out[name] = float(value)
    missing = [name for name in wanted if name not in out]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}; did the post-script pass?")
    return out


def revision() -> str:
    """The checkout's commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=ROOT)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True, cwd=ROOT)
    except (OSError, subprocess.CalledProcessError):
        return "no git revision"
    return f"commit {head.stdout.strip()}{'+changes' if dirty.stdout.strip() else ''}"
