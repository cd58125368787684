* stuck_inv.spice  Own test cell whose output never leaves ground
.subckt stuck_inv Y A VDD VSS
Rtie Y VSS 1
Cin A VSS 2f
.ends stuck_inv
