# ---------------------------------------------------------------------------
# geometry/__init__.py: drawing on klayout.db in microns
# ---------------------------------------------------------------------------
from .drawing import Box, Drawing, snap

__all__ = ["Box", "Drawing", "snap"]
