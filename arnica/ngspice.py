import os
import shutil
import subprocess
import time
from pathlib import Path

from arnica.corners import CORNERS
from arnica.errors import ArnicaError
from arnica.layout.kit import pdk_root


def corner_header(corner, temp, kit):
    """The deck lines that load a point's sections of the kit's corner libraries and set its temperature."""
    if corner not in CORNERS:
        raise ArnicaError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / library} {section}" for library, section in CORNERS[corner].items()] + [f".temp {temp:g}"]


def kit_folder(kit=None):
    kit = Path(kit) if kit is not None else Path(pdk_root())
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise ArnicaError(f"{kit}: no kit with libs.tech/ngspice/.spiceinit")
    return kit


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_deck(deck, folder, kit=None, fresh=True):
    """Run one deck in its own folder on one thread and return the wall time of the ngspice process."""
    kit = kit_folder(kit)
    if shutil.which("ngspice") is None:
        raise ArnicaError("ngspice is not on PATH")
    folder = fresh_folder(folder) if fresh else Path(folder)
    (folder / "run.sp").write_text(deck)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = {**os.environ, "PDK_ROOT": str(kit.parent), "PDK": kit.name, "OMP_NUM_THREADS": "1"}
    begin = time.perf_counter()
    done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, env=env,
                          capture_output=True, text=True)
    elapsed = time.perf_counter() - begin
    if done.returncode != 0:
        raise ArnicaError(f"{folder}: ngspice exited with {done.returncode}\n{done.stderr[-2000:]}")
    return elapsed
