* ringdown_100k.sp   centre frequency and Q from a ring-down, 100 kHz carrier
****************************************************************************

.include ringdown.inc
.param fs=1meg hf_level=1

* At trtol 15 the fo of this ring-down moved 0.09% from the reltol 1e-4
* reference at ss_cold, so it keeps ngspice's default trtol.
.options trtol=7

.end
