* supply_5k.sp   rejection of a 20 mV supply tone, 5 kHz carrier
****************************************************************************

.include supply.inc
.param fs=50k

.end
