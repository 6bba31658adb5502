* saimp macro top
.subckt saimp VDD VSS VIN VCM VREF ANT OUT CLK RST_N START TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4
+ TRIM_LOAD MODE FIRE PASS BUSY WIDE

* analog front end, ZERO from the controller
XAFE VDD VSS VIN VCM VREF ANT OUT PASS trim0 trim1 trim2 trim3 trim4 zero saimp_afe

* controller, routed netlist in the kit's cells (build/flow/saimp_ctrl.spice)
XCTRL CLK RST_N START TRIM_LOAD TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 MODE
+ PASS trim0 trim1 trim2 trim3 trim4 FIRE BUSY zero WIDE VDD VSS saimp_ctrl

.ends saimp
