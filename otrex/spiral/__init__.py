"""OTREX spiral inductors: gdstk generator, Greenhouse/Grover calculator, lumped model, guard ring, DRC/LVS.

Bench API:
    model_subckt(name, geometry, f0=5.5e9, rc=None) -> SPICE text of `.subckt NAME a b sub` (lumped model; rc: an
        otrex.spiral.stack.RC corner, default typical)
    design(L_target, f0=5.5e9, max_outer_diameter=300.0) -> Geometry chosen for highest Q at f0
"""
from .geometry import Geometry, GeometryError, draw, plan, write_gds  # noqa: F401


def model_subckt(name: str, geometry: Geometry, f0: float = 5.5e9, rc=None) -> str:
    from . import model
    d = draw(geometry, name, ring=False)
    return model.subckt(name, model.values(d.plan, d.tm1_pieces, f0, rc=rc),
                        meta=f"d_out={geometry.d_out} w={geometry.w} s={geometry.s} n={geometry.n} um")


def design(L_target: float, f0: float = 5.5e9, max_outer_diameter: float = 300.0, **kw) -> Geometry:
    from .design import design as _design
    return _design(L_target, f0, max_outer_diameter, **kw)[0]
