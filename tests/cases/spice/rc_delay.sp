* RC delay with the resistance from the template
V1 in 0 PULSE(0 1 100p 1p 1p 10n 20n)
R1 in out {{resistance}}
C1 out 0 1p
.control
tran 1p 6n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran final find v(out) at=6n
echo "delay = $&delay"
echo "final = $&final"
.endc
.end
