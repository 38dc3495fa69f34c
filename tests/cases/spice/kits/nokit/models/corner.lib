* Corners of the made-up kit
.LIB typical
  .include "device_mod.lib"
.ENDL typical

.LIB slow
  .include device_slow.lib
.ENDL slow
