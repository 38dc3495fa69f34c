* point {{id}}: charge into the pin, input transition {{slew}} s, load {{load}} F
alter cload {{load}}
alter @vin[pulse] = [ {{start_level}} {{end_level}} {{ramp_start}} {{ramp}} {{ramp}} {{width}} {{period}} ]
tran {{step}} {{stop}} 0 {{step}}
meas tran charge_{{id}} INTEG i(vin) FROM=0 TO={{stop}}
let settle_{{id}} = v(out)[length(v(out)) - 1]
echo "charge_{{id}} = $&charge_{{id}}"
echo "settle_{{id}} = $&settle_{{id}}"
destroy all
