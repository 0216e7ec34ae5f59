* supply_100k.sp   rejection of a 20 mV supply tone, 100 kHz carrier
****************************************************************************

.include supply.inc
.param fs=1meg hf_level=1

.end
