import functools
import os
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PYTHONPATH", str(ROOT))


@functools.lru_cache(None)
def _extracted(name: str) -> tuple:
    from cidra.flow.charlib import extracted_duts
    d = extracted_duts([name], Path(tempfile.mkdtemp(prefix=f"pex_{name}_")))[name]
    return d.netlist, d.subckt, d.ports


@pytest.fixture(scope="session")
def extracted():
    """extracted(cell) -> (netlist text, subckt, ports) of the cell's Magic extraction in
    its tap row, made once per test process."""
    return _extracted
