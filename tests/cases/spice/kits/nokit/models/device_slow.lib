* Slow corner, which reopens the corner file
.lib corner.lib typical
.param device_slow = 1
