* OPERATING-POINT START
.option rshunt=1e12
.ic v(xcore.vcm)=0.6 v(xcore.vcmi)=0.30 v(xcore.ib1)=0.7 v(xcore.ib2)=0.7
+ v(xcore.xint1.sp)=0.30 v(xcore.xint1.sn)=0.30 v(xcore.xint2.tp)=0.30 v(xcore.xint2.tn)=0.30 v(xcore.xint1.xb)=0.30
* int1 is simulated extracted (flat): its OTA's vctl is the net xota_vctl
+ v(xcore.xint1.xota_vctl)=0.45 v(xcore.xint2.xota.vctl)=0.45
