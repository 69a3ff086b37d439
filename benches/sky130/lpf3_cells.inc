* The cells of the filter block, for every lpf3 bench (the runner fills the paths; a planted-fault
* copy of a cell replaces one of them).
.include "@C_GMUNIT@"
.include "@C_CMREPLICA@"
.include "@C_CMFB@"
.include "@C_INTEGRATOR@"
.include "@C_INPUTGM@"
.include "@C_RAILPASS@"
.include "@C_IBIASREF@"
.include "@C_TUNELOOP@"
.include "@C_VCMGEN@"
.include "@C_BIASTOP@"
.include "@C_LPF3@"
