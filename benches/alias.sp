* alias.sp   an out-of-band tone that the sampling folds onto the carrier
****************************************************************************

* 20 mVpp differential at fin, which the make target sets to fs - fo,
* fs + fo, 2 fs - fo and 2 fs + fo. Each lands at fo in the ADC's samples.
.include tone.inc
.param amp=0.02 fin=450k periods=80

.end
