
# ------------------------------------------------------------------------------------------------ toy divider
[[row]]
block = "divider"
name = "ratio_error"
what = "tap ratio v(mid)/v(in) against the nominal 1/2, at the operating point"
unit = "%"
kind = "max"
limit = 1.0
brief = "none"
added = true
# toy block of the block-folder test: two equal rppd give 1/2 up to their voltage coefficient; 1 % is a plain
# bound that a wrong netlist (a resistor missing, shorted or unequal) breaks
bench = "divider"
corners = "each"
