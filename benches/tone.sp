* tone.sp   passband gain and HD3 at 200 mVpp, 50 kHz carrier
****************************************************************************

.include tone.inc

.end
