* Local include
.param local = 1
