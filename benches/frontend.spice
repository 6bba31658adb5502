* saimp front end for the loop and start-up benches
* The leaves are wired as saimp_afe wires them. Each bench opens one node by giving the two
* ports on either side of it different nets: DRV_INN against ANT (driver loop), OTA_INN against
* AN (subtractor loop), IB_DRV against IB_BIAS (start-up). A bench that keeps a node closed
* gives both ports one net.
.subckt saimp_bench_frontend VDD VSS VIN VCM VREF ANT VOUT OUT SEL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ZERO
+ DRV_INN OTA_INN AN IB_BIAS IB_DRV SUB_OUT

* references
Xbias VDD VSS IB_BIAS ib_sub ib_buf saimp_bias

* driver and its feedback
Xdrv VDD VSS VIN DRV_INN VOUT IB_DRV saimp_driver
Xfb VOUT ANT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS saimp_feedback

* pass select, subtractor and output follower
Xsel VOUT ANT VCM SEL sp sn VDD VSS saimp_select
XOTA VDD VSS ap OTA_INN SUB_OUT ib_sub saimp_fcota
XNET sp sn VREF SUB_OUT ap AN ZERO VSS saimp_diffnet
Xbuf SUB_OUT OUT ib_buf VDD VSS saimp_buffer

* estimated wire loads, as in saimp_afe
Cw_vout VOUT VSS 60f
Cw_ant ANT VSS 80f
Cw_sp sp VSS 25f
Cw_sn sn VSS 25f
Cw_sub SUB_OUT VSS 20f
Cw_out OUT VSS 40f
Cw_vin VIN VSS 30f
Cw_drv IB_DRV VSS 30f
Cw_sub_ib ib_sub VSS 30f
Cw_buf_ib ib_buf VSS 30f
.ends saimp_bench_frontend
