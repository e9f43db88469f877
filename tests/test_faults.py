import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
POINT = ROOT / "tests" / "cases" / "layout_point.toml"

RING_PROBE = """
import json, re, sys
from aleps.design import load_point
from aleps.layout.core import core_script
script, outline = core_script(load_point(sys.argv[1]))
boxes = [[float(v) for v in re.match(r"box (\\S+)um (\\S+)um (\\S+)um (\\S+)um", line).groups()]
         for line in script.lines if line.endswith("; paint psd")]
print(json.dumps({"psd": boxes, "row": [outline.x0, outline.y0, outline.x1, outline.y1]}))
"""


def _copy(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return copy


def _plant(copy, patch):
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def _probe(copy):
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    done = subprocess.run([sys.executable, "-c", RING_PROBE, str(POINT)], env=environment,
                          capture_output=True, text=True, check=True)
    return json.loads(done.stdout)


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate(patch):
    head = "".join(patch.read_text().splitlines(keepends=True)[:3]).lower()
    assert "deliberate test bug" in head


def test_missing_guard_ring_removes_only_the_ring(tmp_path):
    copy = _copy(tmp_path)
    clean = _probe(copy)
    _plant(copy, ROOT / "tests" / "faults" / "missing_guard_ring.patch")
    planted = _probe(copy)

    def outside(found):
        x0, y0, x1, y1 = found["row"]
        return [box for box in found["psd"] if box[0] < x0 or box[1] < y0 or box[2] > x1 or box[3] > y1]

    assert len(outside(clean)) == 4
    assert outside(planted) == []
    assert planted["row"] == clean["row"]
