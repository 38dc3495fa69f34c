* Print a variable that only the launcher sets
V1 a 0 1
R1 a 0 1k
.control
op
shell echo launcher = $GUPI_LAUNCHER_TEST
echo "current = $&i(v1)"
.endc
.end
