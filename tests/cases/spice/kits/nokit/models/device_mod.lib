* Device model
.inc device_parm.lib
