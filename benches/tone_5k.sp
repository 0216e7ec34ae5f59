* tone_5k.sp   passband gain at 200 mVpp, 5 kHz carrier
****************************************************************************

* The gain alone needs no steady-state harmonic, so the record is shorter
* than the 50 kHz carrier's.
.include tone.inc
.param fs=50k periods=80

.end
