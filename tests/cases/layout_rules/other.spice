* netlist without the cell of the cases
.subckt corebias vdd vss vbp vbn
.ends
