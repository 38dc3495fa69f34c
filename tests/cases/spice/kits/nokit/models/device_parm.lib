* Device parameters
.param device_width = 1u
