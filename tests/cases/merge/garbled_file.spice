This file holds no netlist
but two lines of plain text.
