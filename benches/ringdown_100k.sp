* ringdown_100k.sp   centre frequency and Q from a ring-down, 100 kHz carrier
****************************************************************************

.include ringdown.inc
.param fs=1meg hf_level=1

.end
