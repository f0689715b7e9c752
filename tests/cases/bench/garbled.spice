* garbled bench parameters
.param vcm=1.05
.param tsettle=six
