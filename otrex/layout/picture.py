"""Small overview pictures of layouts (matplotlib, Agg): the pieces every block's and the tile's picture share."""
from __future__ import annotations

from pathlib import Path

#: committed pictures stay small (the brief: small PNGs only)
MAX_BYTES = 200_000


def layer_polygons(ly, cell, layer: tuple[int, int]) -> list | None:
    """The merged shapes of one GDS layer/datatype under `cell` (all levels) as polygons in um, or None if the
    layout has no such layer."""
    import klayout.db as kdb
    li = ly.find_layer(*layer)
    if li is None:
        return None
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    return [[(p.x * ly.dbu, p.y * ly.dbu) for p in poly.to_simple_polygon().each_point()] for poly in reg.each()]


def save(fig, path: Path, max_bytes: int | None = MAX_BYTES, **savefig) -> int:
    """Write and close the figure; its size in bytes. Larger than max_bytes is an error (lower the dpi)."""
    import matplotlib.pyplot as plt
    path = Path(path)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, **savefig)
    plt.close(fig)
    size = path.stat().st_size
    if max_bytes is not None and size > max_bytes:
        raise RuntimeError(f"{path} is {size} bytes (> {max_bytes}); lower the dpi")
    return size
