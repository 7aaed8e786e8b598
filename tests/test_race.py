import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("Makefile", "pyproject.toml", "config", "curvewatch", "signoff")

pytestmark = pytest.mark.race


def _tree(tmp_path):
    """A clean tree: the sources, the virtual environment linked in, and no build folder."""
    tree = tmp_path / "curvewatch"
    tree.mkdir()
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tree / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, tree / name)
    (tree / ".venv").symlink_to(ROOT / ".venv")
    return tree


def _start(tree, *arguments):
    return subprocess.Popen(["make", "-s", "-j1", "-o", ".venv/stamp", *arguments], cwd=tree,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, MAKEFLAGS=""))


def test_benches_side_by_side_share_the_receiver_build(tmp_path):
    """tri30 and in at one corner, out16 at two corners and three calibrations, all at once (R13)."""
    tree = _tree(tmp_path)
    prepared = subprocess.run(["make", "-s", "-o", ".venv/stamp", "netlists"], cwd=tree, capture_output=True,
                              text=True)
    assert prepared.returncode == 0, prepared.stdout + prepared.stderr

    runs = {f"{pad}/{corner}": _start(tree, "bench", f"PAD={pad}", f"CORNER={corner}")
            for pad, corner in (("tri30", "typ"), ("in", "typ"), ("out16", "typ"), ("out16", "slow"))}
    runs.update({f"tdr_cal {index}": _start(tree, "tdr-cal") for index in range(3)})
    outputs = {name: process.communicate()[0] for name, process in runs.items()}
    for name, process in runs.items():
        assert process.returncode == 0, f"{name}:\n{outputs[name]}"

    # each receiver pad-corner was built once, at typ by whichever bench came first
    for corner in ("typ", "slow"):
        builds = sum(output.count(f"in/{corner}: built") for output in outputs.values())
        assert builds == 1, "\n".join(outputs.values())
    for name in ("tri30/typ", "in/typ", "out16/typ", "out16/slow"):
        assert "corr_timing_ratio = " in outputs[name], outputs[name]
    for index in range(3):
        assert "worst_error_pct = " in outputs[f"tdr_cal {index}"]

    # every write went through a rename
    build = tree / "build"
    assert not [path for path in build.rglob("*") if path.name.endswith(".tmp") or ".candidate." in path.name]
    assert not (build / "ihp-sg13g2" / "tri30" / "slow").exists()
    assert not (build / "ihp-sg13g2" / "in" / "fast").exists()
