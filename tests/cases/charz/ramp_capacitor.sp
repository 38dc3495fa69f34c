* An ideal ramp into a pin capacitor and, through a resistor, a load, to check the
* charge point deck against the charge of both capacitors.
VIN in 0 PULSE(0 0 1 10p 10p 1 2)
CPIN in 0 {{pin_capacitance}}
R1 in out 10k
CLOAD out 0 1f

.control
set num_threads=1
{{points}}
.endc
.end
