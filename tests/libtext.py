"""Edits of a Liberty text for the tests' planted cases: one table entry changed."""
import re


def set_entry(text: str, start: int, kind: str, i=None, j=None, value=None, scale=None) -> tuple:
    """A copy of `text` with entry [i][j] (default: mid-grid) of the first `kind` table
    after offset `start` set to `value` (or multiplied by `scale`); returns (new text,
    old value)."""
    t = text.index(f"{kind} (", start)
    v0 = text.index("values (", t)
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    i = len(rows) // 2 if i is None else i
    vals = rows[i].split(", ")
    j = len(vals) // 2 if j is None else j
    old = float(vals[j])
    vals[j] = f"{(old * scale if value is None else value):.6g}"
    block = text[v0:v1].replace(f'"{rows[i]}"', f'"{", ".join(vals)}"', 1)
    return text[:v0] + block + text[v1:], old
