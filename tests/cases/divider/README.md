# otrex_divider — toy resistor divider (two rppd), the block-folder test's block

Copied into `blocks/divider/` of a scratch copy of the repository by `tests/test_block_folder.py`, with the spec
row in `spec_row.toml` appended to `spec/spec.toml`: the flow finds it, benches it (`bench.py`: the tap ratio by one
operating point), judges it (row `divider.ratio_error`), lays it out (`layout.py`: two rppd, a substrate tie, kit
DRC and LVS) without a file outside the folder being edited. Figures: the test's run, not a datasheet.
