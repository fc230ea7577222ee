"""Physical layout of OTREX blocks: kit PCells, routing helpers, LVS schematics, the LNA flow."""
