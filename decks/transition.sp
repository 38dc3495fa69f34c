* gupi transition sweep: {{cell}} {{pin}} {{edge}} at {{corner}}, side state {{state}}
* The input is a straight ramp, the load an ideal capacitor. Each point is one transient.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{side_sources}}
VIN in 0 PULSE({{start_level}} {{end_level}} 1 10p 10p 1 2)
XDUT {{connections}} {{cell}}
CLOAD out 0 1f

.control
set num_threads=1
{{points}}
.endc
.end
