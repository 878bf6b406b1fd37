* netlist that holds the cell of every case
.subckt inverter a y vdd vss
.ends
.SUBCKT core vdd vss inp inn out
x1 inp y vdd vss inverter
.ends
