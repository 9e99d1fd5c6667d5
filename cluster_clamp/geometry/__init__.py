# ---------------------------------------------------------------------------
# geometry/__init__.py: drawing on klayout.db in microns
# ---------------------------------------------------------------------------
from .drawing import Box, Drawing, snap, snap_down, snap_up

__all__ = ["Box", "Drawing", "snap", "snap_down", "snap_up"]
