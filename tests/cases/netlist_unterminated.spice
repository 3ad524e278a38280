* Subcircuit without its .ends
.subckt open_cell a y vdd vss
M1 y a vss vss nch w=1u l=0.15u
