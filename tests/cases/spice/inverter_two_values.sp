* Inverter from the kit with two delays
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VIN a 0 PULSE(0 1.2 100p 20p 20p 1n 2n)
X1 y a vdd 0 sg13g2_inv_1
C1 y 0 5f
.control
tran 1p 2n
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
echo "fall_delay = $&fall_delay"
echo "rise_delay = $&rise_delay"
.endc
.end
