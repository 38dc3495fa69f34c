* RC whose output never reaches 2 V
V1 in 0 PULSE(0 1 100p 1p 1p 10n 20n)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 4n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
meas tran unreached trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
echo "delay = $&delay"
echo "unreached = $&unreached"
.endc
.end
