* gupi function proof of {{cell}} at {{corner}}
* DC operating point at every input vector; prints the output voltage of each.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{input_sources}}
XDUT {{connections}} {{cell}}

.control
set num_threads=1
{{vectors}}
.endc
.end
