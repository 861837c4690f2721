# Writes the test inputs that follow the committed design file: the three broken design files of
# tests/cases/design and the patches of tests/faults that change the design file or the core
# netlist. Run it from the project folder after a new design file: build/venv/bin/python tests/cases/regenerate.py
import re
import subprocess
from pathlib import Path

DESIGN = Path("designs/sg13g2_1g9.toml")
CELL = Path("cells/pa_core.spice")
CASES = Path("tests/cases/design")
FAULTS = Path("tests/faults")


def diff(old, new, name):
    folder = Path("build/regenerate")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "a").write_text(old)
    (folder / "b").write_text(new)
    done = subprocess.run(["diff", "-u", "--label", f"a/{name}", "--label", f"b/{name}", str(folder / "a"),
                           str(folder / "b")], capture_output=True, text=True)
    if done.returncode != 1:
        raise SystemExit(f"diff of {name} gave no change")
    return done.stdout


def substitute(pattern, replacement, text):
    changed, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise SystemExit(f"{pattern!r} matched {count} times")
    return changed


design = DESIGN.read_text()
body = design.split("\n", 2)[2]
cascode = r"(\[cascode\]\nw_um = [0-9.]+\n)l_um = 0\.6\n"

# broken design files
(CASES / "cascode_0u45.toml").write_text(
    "# cascode at 0.45 um, the drawn minimum of sg13_hv_nmos and under its 0.6 um rating\n\n"
    + substitute(cascode, r"\1l_um = 0.45\n", body))
(CASES / "missing_cascode_length.toml").write_text("# cascode table without its length\n\n"
                                                   + substitute(cascode, r"\1", body))
driver_cascode = r"(\[driver_cascode\]\nw_um = [0-9.]+\n)l_um = 0\.6\n"
(CASES / "driver_cascode_0u45.toml").write_text(
    "# driver cascode at 0.45 um, the drawn minimum of sg13_hv_nmos and under its 0.6 um rating\n\n"
    + substitute(driver_cascode, r"\1l_um = 0.45\n", body))
(CASES / "garbled.toml").write_text("# switch table header left open\n\n" + substitute(r"\[switch\]\n", "[switch\n", body))

# the switch at half its width
width = float(re.search(r"\[switch\]\nw_um = ([0-9.]+)\n", design).group(1))
halved = substitute(r"\[switch\]\nw_um = [0-9.]+\n", f"[switch]\nw_um = {width / 2!r}\n", design)
(FAULTS / "halved_switch.patch").write_text(
    "Deliberate test bug: the power-stage switch of the design file at half its width, with\n"
    "the same fingers each half as wide. The full bench's drain efficiency must fail.\n\n"
    + diff(design, halved, DESIGN.as_posix()))

# the VCAS and VSS legs of the self-bias exchanged
rc = re.search(r"\[bias\.rc\]\n((?:[a-z_]+ = .*\n)+)", design).group(1)
rs = re.search(r"\[bias\.rs\]\n((?:[a-z_]+ = .*\n)+)", design).group(1)
swapped = design.replace("[bias.rc]\n" + rc, "[bias.rc]\n@legs@").replace("[bias.rs]\n" + rs, "[bias.rs]\n" + rc)
swapped = swapped.replace("@legs@", rs)
(FAULTS / "swapped_divider.patch").write_text(
    "Deliberate test bug: the VCAS and VSS legs of the power-stage self-bias exchanged in the\n"
    "design file, which drops each cascode gate far below its operating point. The stress bench's\n"
    "thick-oxide peak must fail.\n\n" + diff(design, swapped, DESIGN.as_posix()))

# the third chain stage back on vdrv
cell = CELL.read_text()
two = substitute(r"(?m)^(xmp3 c3 c2) vddl vddl ", r"\1 vdrv vdrv ", cell)
(FAULTS / "two_stages_on_vdrv.patch").write_text(
    "Deliberate test bug: the third stage of the power chain back on vdrv, as the first power half\n"
    "had it. At mid supply it cannot pull up, so the last stage holds the switch on, and the\n"
    "mid-supply bench must show a half drawing power that the stage does not convert.\n\n"
    + diff(cell, two, CELL.as_posix()))
