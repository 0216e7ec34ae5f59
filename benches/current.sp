* current.sp   supply current running and in power-down, 50 kHz carrier
****************************************************************************

.include current.inc

.end
