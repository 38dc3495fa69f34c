* gupi playback: {{cell}} driving net {{net}} at {{corner}}, input {{input_edge}} {{slew}} s
* One ramp drives three copies of the driver: (a) the ladder with its receivers' netlists,
* (b) the pi model and (c) Ceff. Neighbour nets are quiet, held at ground by their drivers.
* Slews are printed between the slew thresholds, before the derate. Each sink of (a) is measured
* too, its delay from the input threshold to its own threshold crossing, for the sink table.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.include {{forms}}
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VSS vss 0 0
{{side_sources}}
VIN in 0 PULSE({{start_level}} {{end_level}} {{ramp_start}} {{ramp}} {{ramp}} {{width}} {{period}})

* (a) the ladder and its receivers
XDRIVER_LADDER {{driver_ladder}} {{cell}}
XLADDER {{ladder_nodes}} {{net}}_ladder
{{receivers}}
* (b) the pi model
XDRIVER_PI {{driver_pi}} {{cell}}
CNEAR pin_pi 0 {{c_near}}
RPI pin_pi far_pi {{resistance}}
CFAR far_pi 0 {{c_far}}

* (c) Ceff
XDRIVER_CEFF {{driver_ceff}} {{cell}}
CEFF pin_ceff 0 {{ceff}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
meas tran ladder_delay TRIG v(in) VAL={{input_threshold}} {{input_edge}}=1 TARG v(pin_ladder) VAL={{output_threshold}} {{output_edge}}=1
meas tran ladder_slew TRIG v(pin_ladder) VAL={{slew_from}} {{output_edge}}=1 TARG v(pin_ladder) VAL={{slew_to}} {{output_edge}}=1
meas tran pi_delay TRIG v(in) VAL={{input_threshold}} {{input_edge}}=1 TARG v(pin_pi) VAL={{output_threshold}} {{output_edge}}=1
meas tran pi_slew TRIG v(pin_pi) VAL={{slew_from}} {{output_edge}}=1 TARG v(pin_pi) VAL={{slew_to}} {{output_edge}}=1
meas tran ceff_delay TRIG v(in) VAL={{input_threshold}} {{input_edge}}=1 TARG v(pin_ceff) VAL={{output_threshold}} {{output_edge}}=1
meas tran ceff_slew TRIG v(pin_ceff) VAL={{slew_from}} {{output_edge}}=1 TARG v(pin_ceff) VAL={{slew_to}} {{output_edge}}=1
{{sink_measures}}
let settle_ladder = v(pin_ladder)[length(v(pin_ladder)) - 1]
let settle_pi = v(pin_pi)[length(v(pin_pi)) - 1]
let settle_ceff = v(pin_ceff)[length(v(pin_ceff)) - 1]
echo "ladder_delay = $&ladder_delay"
echo "ladder_slew = $&ladder_slew"
echo "pi_delay = $&pi_delay"
echo "pi_slew = $&pi_slew"
echo "ceff_delay = $&ceff_delay"
echo "ceff_slew = $&ceff_slew"
echo "settle_ladder = $&settle_ladder"
echo "settle_pi = $&settle_pi"
echo "settle_ceff = $&settle_ceff"
{{sink_echoes}}
.endc
.end
