* supply.sp   rejection of a 20 mV supply tone, 50 kHz carrier
****************************************************************************

.include supply.inc

.end
