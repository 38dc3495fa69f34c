* DC operating point of {{cell}} at {{corner}}: input {{pin}} at {{input_level}} V, side state {{state}},
* output held at {{output_level}} V. The current out of the output pin is summed from the currents
* that the supply and input sources deliver into the cell, so it does not rest on VOUT's sign.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
VIN in 0 {{input_level}}
{{side_sources}}
XDUT {{connections}} {{cell}}
VOUT out 0 {{output_level}}

.control
set num_threads=1
op
let load = -(i(vdd) + i(vss) + i(vin){{side_currents}})
echo "load_current = $&load"
.endc
.end
