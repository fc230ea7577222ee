"""Octagonal spiral inductors: geometry, inductance, lumped model (see issue 3)."""
