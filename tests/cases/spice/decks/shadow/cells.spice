* Local cells that shadow the kit's
.subckt buffer a y
R1 a y 2k
.ends
