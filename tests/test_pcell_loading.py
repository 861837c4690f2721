import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]
PROCESSES = 4
ROUNDS = 5

# each child blocks on stdin until the parent releases all of them at once
CHILD = """
import sys
sys.stdin.read()
from arnica.layout.kit import load_pcells
load_pcells()
print("loaded")
"""


def load_together(tmp_path):
    """Start PROCESSES loaders that share one TMPDIR, release them together and return their results."""
    shared = tmp_path / "shared_tmp"
    shared.mkdir(exist_ok=True)
    env = {**os.environ, "TMPDIR": str(shared)}
    children = [subprocess.Popen([sys.executable, "-c", CHILD], cwd=ROOT, env=env, text=True,
                                 stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
                for _ in range(PROCESSES)]
    for child in children:
        child.stdin.close()
    return [(child.wait(), child.stdout.read(), child.stderr.read()) for child in children], shared


def test_concurrent_loads_do_not_collide(tmp_path):
    for round_number in range(ROUNDS):
        results, shared = load_together(tmp_path)
        for code, out, err in results:
            assert code == 0 and out.strip() == "loaded", f"round {round_number + 1}: exit {code}\n{err}"
        # every loader cleans up after itself
        assert list(shared.iterdir()) == []
