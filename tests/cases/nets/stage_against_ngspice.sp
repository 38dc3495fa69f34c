* sg13g2_buf_8 driving the long test net's ladder at {{corner}}, input transition {{slew}} s, measured at the pin, the middle sink and the far sink
* Both receivers are the kit's sg13g2_buf_8 transistor netlists, their outputs left open.
.lib cornerMOSlv.lib {{model_section}}
.include sg13g2_stdcell.spice
.include {{forms}}
.temp {{temperature}}

VDD vdd 0 {{vdd}}
VIN in 0 PULSE(0 {{vdd}} 10p {{ramp}} {{ramp}} 3n 6n)
XDRIVER pin in vdd 0 sg13g2_buf_8
XNET pin middle far long_ladder
XMIDDLE middle_out middle vdd 0 sg13g2_buf_8
XFAR far_out far vdd 0 sg13g2_buf_8

.control
set num_threads=1
tran 0.5p 6n
meas tran pin_rise_delay TRIG v(in) VAL={{input_rise}} RISE=1 TARG v(pin) VAL={{output_rise}} RISE=1
meas tran pin_rise_slew TRIG v(pin) VAL={{rise_from}} RISE=1 TARG v(pin) VAL={{rise_to}} RISE=1
meas tran pin_fall_delay TRIG v(in) VAL={{input_fall}} FALL=1 TARG v(pin) VAL={{output_fall}} FALL=1
meas tran pin_fall_slew TRIG v(pin) VAL={{fall_from}} FALL=1 TARG v(pin) VAL={{fall_to}} FALL=1
meas tran middle_rise_delay TRIG v(in) VAL={{input_rise}} RISE=1 TARG v(middle) VAL={{output_rise}} RISE=1
meas tran middle_rise_slew TRIG v(middle) VAL={{rise_from}} RISE=1 TARG v(middle) VAL={{rise_to}} RISE=1
meas tran middle_fall_delay TRIG v(in) VAL={{input_fall}} FALL=1 TARG v(middle) VAL={{output_fall}} FALL=1
meas tran middle_fall_slew TRIG v(middle) VAL={{fall_from}} FALL=1 TARG v(middle) VAL={{fall_to}} FALL=1
meas tran far_rise_delay TRIG v(in) VAL={{input_rise}} RISE=1 TARG v(far) VAL={{output_rise}} RISE=1
meas tran far_rise_slew TRIG v(far) VAL={{rise_from}} RISE=1 TARG v(far) VAL={{rise_to}} RISE=1
meas tran far_fall_delay TRIG v(in) VAL={{input_fall}} FALL=1 TARG v(far) VAL={{output_fall}} FALL=1
meas tran far_fall_slew TRIG v(far) VAL={{fall_from}} FALL=1 TARG v(far) VAL={{fall_to}} FALL=1
echo "pin_rise_delay = $&pin_rise_delay"
echo "pin_rise_slew = $&pin_rise_slew"
echo "pin_fall_delay = $&pin_fall_delay"
echo "pin_fall_slew = $&pin_fall_slew"
echo "middle_rise_delay = $&middle_rise_delay"
echo "middle_rise_slew = $&middle_rise_slew"
echo "middle_fall_delay = $&middle_fall_delay"
echo "middle_fall_slew = $&middle_fall_slew"
echo "far_rise_delay = $&far_rise_delay"
echo "far_rise_slew = $&far_rise_slew"
echo "far_fall_delay = $&far_fall_delay"
echo "far_fall_slew = $&far_fall_slew"
.endc
.end
