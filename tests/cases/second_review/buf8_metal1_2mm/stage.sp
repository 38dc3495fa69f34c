* sg13g2_buf_8 driving 2 mm of Metal1 at {{corner}}, input transition {{slew}} s
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.include {{ladder}}
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VIN in 0 PULSE({{start_level}} {{end_level}} 10p {{ramp}} {{ramp}} 10n 20n)
X1 pin in vdd 0 sg13g2_buf_8
XW pin far metal1_ladder

.control
set num_threads=1
tran 0.5p 3n
meas tran pin_delay TRIG v(in) VAL={{half}} {{edge}}=1 TARG v(pin) VAL={{half}} {{edge}}=1
meas tran pin_slew TRIG v(pin) VAL={{slew_from}} {{edge}}=1 TARG v(pin) VAL={{slew_to}} {{edge}}=1
meas tran far_delay TRIG v(in) VAL={{half}} {{edge}}=1 TARG v(far) VAL={{half}} {{edge}}=1
meas tran far_slew TRIG v(far) VAL={{slew_from}} {{edge}}=1 TARG v(far) VAL={{slew_to}} {{edge}}=1
echo "pin_delay = $&pin_delay"
echo "pin_slew = $&pin_slew"
echo "far_delay = $&far_delay"
echo "far_slew = $&far_slew"
.endc
.end
