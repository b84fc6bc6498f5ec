import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
HEADER = f"""\
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.temp 27
"""


def run_deck(deck, folder, include_from=None):
    """ngspice's output for the deck at tt; includes are made absolute (relative to include_from, by default
    the deck's own folder), the kit's models put in front."""
    folder = Path(folder)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    base = Path(include_from or Path(deck).parent)
    lines = Path(deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(base / match[1]).resolve()}", line) for line in lines[1:]]
    (folder / "deck.sp").write_text("\n".join([lines[0], HEADER, *body]) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=1800)
    return done.stdout + done.stderr
