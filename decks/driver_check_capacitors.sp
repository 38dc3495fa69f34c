* gupi driver-check: {{cell}} driving {{count}} capacitors at {{corner}}, input {{input_edge}} {{slew}} s
* One ramp drives one copy of the driver a load, each into its own capacitor at a log midpoint
* between two of the grid's loads. Slews are printed between the slew thresholds, before the derate.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{side_sources}}
VIN in 0 PULSE({{start_level}} {{end_level}} {{ramp_start}} {{ramp}} {{ramp}} {{width}} {{period}})

{{drivers}}
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
