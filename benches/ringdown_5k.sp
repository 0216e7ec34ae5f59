* ringdown_5k.sp   centre frequency and Q from a ring-down, 5 kHz carrier
****************************************************************************

.include ringdown.inc
.param fs=50k

.end
