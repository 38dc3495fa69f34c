* Tolerances and a maximum step so small that the transient aborts
V1 a 0 PULSE(0 1 0 1f 1f 1n 2n)
R1 a b 1k
C1 b 0 1p
.options reltol=1e-15 abstol=1e-30 vntol=1e-30 chgtol=1e-30 trtol=1e-10
.control
tran 1f 2n 0 1e-21
echo "marker = 1"
.endc
.end
