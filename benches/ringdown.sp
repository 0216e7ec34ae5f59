* ringdown.sp   centre frequency and Q from a ring-down, 50 kHz carrier
****************************************************************************

.include ringdown.inc

.end
