* saimp subtractor
.subckt saimp_subtractor SP SN VREF OUT IB VDD VSS ZERO
XOTA VDD VSS AP AN OUT IB saimp_fcota
XNET SP SN VREF OUT AP AN ZERO VSS saimp_diffnet
.ends
