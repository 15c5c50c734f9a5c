nested subcircuits with npn13G2 at two depths
.include nested_cells.spice
xdut vdd 0 a b out mixer
vdd vdd 0 2.5
.control
* lines here are not netlist
xnot a b c d npn13G2
.endc
.end
