* current_hf.sp   supply current with hf high, 100 kHz carrier
****************************************************************************

.include current.inc
.param fs=1meg hf_level=1

.end
