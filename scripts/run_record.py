"""Run folders and revisions for the plot scripts"""

import shlex
import subprocess
import sys
from datetime import datetime, timezone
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


def made_by(script: str, runs, run_commands: dict, argv) -> str:
    """The footer of a picture: the run that made its data, the plot command, the revision and the time."""
    source = next((command for name, command in run_commands.items() if name in Path(runs).parts),
                  f"runs in {runs}")
    plot_command = " ".join(shlex.quote(word) for word in [script, *(sys.argv[1:] if argv is None else argv)])
    stamp = f"{datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"
    return f"made by: {source}, then .venv/bin/python {plot_command} ({revision()}, {stamp})"


def save(fig, output, title: str, script: str, made: str, bottom: float, wrap: bool = False) -> None:
    """The picture with its footer, its provenance in the PNG's metadata, and a line saying where it went."""
    footer = made.replace(", then ", ", then\n", 1) if wrap else made
    fig.text(0.01, 0.005, footer, fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output, format="png", dpi=110,
                metadata={"Title": title, "Software": f"{script} (generated)", "Description": made})
    print(made)
    print(f"wrote {output}")
