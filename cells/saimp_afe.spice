* saimp analog front end
.subckt saimp_afe VDD VSS VIN VCM VREF ANT OUT SEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ZERO

* references
Xbias VDD VSS ib_drv ib_sub ib_buf saimp_bias

* driver and its feedback
Xdrv VDD VSS VIN ANT vout ib_drv saimp_driver
Xfb vout ANT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS saimp_feedback

* pass select, subtractor and output follower
Xsel vout ANT VCM SEL sp sn VDD VSS saimp_select
Xsub sp sn VREF sub_out ib_sub VDD VSS ZERO saimp_subtractor
Xbuf sub_out OUT ib_buf VDD VSS saimp_buffer

* estimated wire loads
* The OUT-ANT coupling of the feedback route is counted in the fixed Cf, so it is not repeated here.
Cw_vout vout VSS 60f
Cw_ant ANT VSS 80f
Cw_sp sp VSS 25f
Cw_sn sn VSS 25f
Cw_sub sub_out VSS 20f
Cw_out OUT VSS 40f
Cw_vin VIN VSS 30f
Cw_drv ib_drv VSS 30f
Cw_sub_ib ib_sub VSS 30f
Cw_buf_ib ib_buf VSS 30f
.ends saimp_afe
