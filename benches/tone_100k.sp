* tone_100k.sp   passband gain at 200 mVpp, 100 kHz carrier
****************************************************************************

* The gain alone needs no steady-state harmonic, so the record is shorter
* than the 50 kHz carrier's.
.include tone.inc
.param fs=1meg hf_level=1 periods=80

.end
