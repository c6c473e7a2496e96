* ---------------------------------------------------------------------------
* tap_1.spice  ring and rail tap, no device
* ---------------------------------------------------------------------------

.subckt tap_1 VDD VSS
.ends tap_1
