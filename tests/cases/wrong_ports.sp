deck whose instance misses a port
.include nested_cells.spice
xdut vdd 0 a out mixer
.end
