* An ideal ramp into a resistor and a capacitor, to check the delay point deck
* against the closed-form response.
VIN in 0 PULSE(0 0 1 10p 10p 1 2)
R1 in out {{resistance}}
CLOAD out 0 1f

.control
set num_threads=1
{{points}}
.endc
.end
