"""Corner headers for hand runs, matching the corners of the signoff configuration."""

import os
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {models}/../osdi/psp103.osdi
osdi {models}/../osdi/psp103_nqs.osdi
osdi {models}/../osdi/r3_cmc.osdi
osdi {models}/../osdi/mosvar.osdi
"""


def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def header(name, seed=1):
    """Model and corner lines for a deck, as signoff writes them for the same corner."""
    corner = CORNERS[name]
    models = models_dir()
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def write_run_folder(name, folder):
    """Header and .spiceinit for a hand run in its own folder.

    The .spiceinit puts the project root on ngspice's source path, so a
    hand deck copied into the folder includes spice/BLOCK.sp by that path.
    """
    root = Path(__file__).resolve().parent.parent
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(name))
    (folder / ".spiceinit").write_text(
        SPICEINIT.format(models=models_dir())
        + f"setcs sourcepath = ( $sourcepath {root} )\n"
    )
    return folder / "header.spice"


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CORNERS:
        sys.exit(f"usage: python3 -m stophop.corners {{{'|'.join(CORNERS)}}} FOLDER")
    print(write_run_folder(sys.argv[1], sys.argv[2]))
