* Cells of the made-up kit
.subckt buffer a y
R1 a y 1k
.ends
