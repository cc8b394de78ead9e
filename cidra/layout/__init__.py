"""gdstk primitives for CIDRA cells: every figure comes from cidra.tech."""
from .cell import CellLayout, Rows  # noqa: F401
