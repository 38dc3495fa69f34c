* point {{id}}: input transition {{slew}} s, load {{load}} F
alter cload {{load}}
alter @vin[pulse] = [ {{start_level}} {{end_level}} {{ramp_start}} {{ramp}} {{ramp}} {{width}} {{period}} ]
tran {{step}} {{stop}} 0 {{step}}
meas tran delay_{{id}} TRIG v(in) VAL={{input_threshold}} {{input_edge}}=1 TARG v(out) VAL={{output_threshold}} {{output_edge}}=1
meas tran slew_{{id}} TRIG v(out) VAL={{slew_from}} {{output_edge}}=1 TARG v(out) VAL={{slew_to}} {{output_edge}}=1
let settle_{{id}} = v(out)[length(v(out)) - 1]
echo "delay_{{id}} = $&delay_{{id}}"
echo "slew_{{id}} = $&slew_{{id}}"
echo "settle_{{id}} = $&settle_{{id}}"
destroy all
