"""Kit DRC (main + extra decks, --no_density, all cores) on the routed rf16x8 GDS.

Uses cidra.flow.kit.run_drc (the same call as the cell sign-off) and prints the marker
count per rule.  Run: cd /work/main && PYTHONPATH=. .venv/bin/python block/run_drc.py
"""
import collections
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cidra.flow.kit import run_drc  # noqa: E402

gds = ROOT / "build/block/results/ihp-sg13g2/rf16x8/base/6_final.gds"
run_dir = ROOT / "build/block/drc"
t0 = time.time()
res = run_drc(gds, "rf16x8", run_dir)
dt = time.time() - t0
by = collections.Counter(m.category for m in res.markers)
lines = [f"kit DRC on {gds.relative_to(ROOT)}: {len(res.markers)} markers, {dt:.0f} s wall"]
lines += [f"  {n:6d}  {c}" for c, n in by.most_common()]
text = "\n".join(lines) + "\n"
(run_dir / "summary.txt").write_text(text)
print(text, end="")
sys.exit(1 if res.markers else 0)
