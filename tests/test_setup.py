"""The set-up a fresh machine needs, and the repository's hygiene: prerequisites
checked up front with a clear message each, pinned requirements, what git must never
track, no machine paths in committed files."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from cidra import prereq

ROOT = Path(__file__).resolve().parents[1]


def test_this_machine_has_every_prerequisite():
    assert prereq.problems() == []


@pytest.mark.parametrize("var,value,said", [
    ("PDK_ROOT", None, "PDK_ROOT is not set"),
    ("PYTHON_EXE", None, "PYTHON_EXE is not set"),
    ("PYTHON_EXE", "/bin/false", "cannot import klayout and docopt"),
    ("FLOW_HOME", None, "FLOW_HOME is not set"),
    ("FLOW_HOME", "/", "has no Makefile and platforms/ihp-sg13g2"),
    ("PATH", "/nonexistent", "magic not found on PATH"),
])
def test_a_missing_prerequisite_is_named(var, value, said):
    env = {k: v for k, v in os.environ.items() if k != var}
    if value is not None:
        env[var] = value
    got = prereq.problems(env)
    assert any(said in line for line in got), got


def test_requirements_are_pinned():
    lines = [l.split("#")[0].strip() for l in (ROOT / "requirements.txt").read_text().splitlines()]
    reqs = [l for l in lines if l]
    assert reqs and all(re.fullmatch(r"[A-Za-z0-9_.-]+==[\w.]+", l) for l in reqs), reqs
    names = {l.split("==")[0].lower() for l in reqs}
    assert {"gdstk", "numpy", "matplotlib", "pillow", "pytest", "pytest-xdist"} <= names


@pytest.mark.parametrize("name", ["x.gds", "x.raw", "x.spef", "x.def", "x.log", "x.vcd", "build/x.txt",
                                  "x.lyrdb", "x.odb"])
def test_gitignore_hides_outputs(name):
    p = subprocess.run(["git", "check-ignore", "-q", "--no-index", name], cwd=ROOT)
    assert p.returncode == 0, f"{name} is not ignored"


def test_no_machine_paths_in_committed_files():
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    bad = []
    for f in files:
        p = ROOT / f
        if not p.is_file() or p.suffix in (".png",):
            continue
        for k, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
            if re.search(r"(?<![\w.$})])/(opt|work|root|home|tmp|usr/local)/", line):
                bad.append(f"{f}:{k}: {line.strip()[:100]}")
    assert not bad, "\n".join(bad)


STUB = """#!/bin/bash
# stands in for the venv's python: records each step, fails the one named in $FAIL_AT
echo "$*" >> steps.txt
case "$*" in *"$FAIL_AT"*) echo "stub: $FAIL_AT fails"; exit 1;; esac
echo "stub: $* ok"
"""


def _make_all(tmp_path, fail_at):
    """`make all` from a copy of the Makefile with every venv Python step a stub; returns
    (exit code, steps run).  The prerequisite step is the real one."""
    (tmp_path / "reports").mkdir()
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    py = tmp_path / ".venv" / "bin" / "python"
    py.write_text(STUB)
    py.chmod(0o755)
    (tmp_path / ".venv" / ".done").touch()
    (tmp_path / "Makefile").write_text((ROOT / "Makefile").read_text())
    (tmp_path / "cidra").mkdir()
    (tmp_path / "cidra" / "prereq.py").write_text((ROOT / "cidra" / "prereq.py").read_text())
    (tmp_path / "requirements.txt").touch()
    os.utime(tmp_path / ".venv" / ".done")            # newer than requirements.txt
    env = {**os.environ, "FAIL_AT": fail_at}
    p = subprocess.run(["make", "-s", "all", f"PYTHON={os.sys.executable}"], cwd=tmp_path, env=env,
                       capture_output=True, text=True)
    steps = (tmp_path / "steps.txt").read_text().splitlines() if (tmp_path / "steps.txt").exists() else []
    return p.returncode, steps


@pytest.mark.parametrize("fail_at,steps", [
    ("nothing fails", 5),
    ("cidra.flow.signoff", 2),
    ("cidra.checks.pin_access", 4),        # piped into tail
    ("cidra.checks.xor", 5),               # piped into tee
])
def test_make_fails_when_a_check_fails(tmp_path, fail_at, steps):
    rc, ran = _make_all(tmp_path, fail_at)
    assert len(ran) == steps, ran
    assert (rc == 0) is (fail_at == "nothing fails"), (rc, ran)
