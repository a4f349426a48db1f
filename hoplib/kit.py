# Kit paths and run set-up shared by the studies

import os
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
ROOT = Path(__file__).resolve().parents[1]


def spiceinit():
    """The .spiceinit of a run folder: one thread, and the kit's compiled device models."""
    lines = [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    return "\n".join(["set num_threads=1", *lines, ""])


def commit():
    """The commit that a result was made at, marked where the tree had uncommitted changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "none (the repository had no commit)"
