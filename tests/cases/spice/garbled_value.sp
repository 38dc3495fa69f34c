* A result line whose value is not a number
V1 a 0 1
R1 a 0 1k
.control
op
echo "current = $&i(v1)"
echo "garbled = abc"
.endc
.end
