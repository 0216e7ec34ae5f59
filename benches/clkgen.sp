* clkgen.sp   clock generator gaps, delays, skew and current at 500 kHz and 1 MHz
********************************************************************************

.include ../spice/sigzbp_clkgen.spice

* Both runs use the same times in clock periods: pd falls after 1.5 periods,
* the edges are read after clk falls in period 4 and rises in period 5, and
* the current is averaged over periods 2.25 to 6.25.
.param per=2u

* supplies and control
vdd   vdd     0  {vdd}
vss   vss     0  0
vpd   pd_src  0  pwl(0 {vdd} {1.5*per} {vdd} {1.5*per + 5n} 0)
rpd   pd_src  pd 1k
vclk  clk_src 0  pulse(0 {vdd} {per/4} 5n 5n {per/2 - 5n} {per})
rclk  clk_src clk 1k

xdut vdd vss pd clk p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp sigzbp_clkgen

* switch gates and wires of each phase line, and the ADC's strobe input
.include clkgen_loads.inc
csmp  smp  0  50f

.control
set num_threads=1
save vdd p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b smp i(vdd)

foreach period 2u 1u
  alterparam per=$period
  reset
  let stop = 6.25*$period
  tran 0.2n $&stop
  let per = $period
  let hold = 1.45*per
  let fall = 4.5*per
  let rise = 5*per
  let start = 2.25*per
  let high = vecmax(v(vdd))
  let mid = high/2
  let clock_mhz = 1e-6/per
  echo "clock_mhz = $&clock_mhz"

  * levels while pd is high
  meas tran pd_p1  find v(p1)  at=$&hold
  meas tran pd_p1d find v(p1d) at=$&hold
  meas tran pd_p2  find v(p2)  at=$&hold
  meas tran pd_p2d find v(p2d) at=$&hold
  meas tran pd_smp find v(smp) at=$&hold
  let pd_ok = (pd_p1 gt 0.9*high)*(pd_p1d gt 0.9*high)*(pd_smp gt 0.9*high)*(pd_p2 lt 0.1*high)*(pd_p2d lt 0.1*high)
  echo "pd_ok = $&pd_ok"

  * phase 1 to phase 2, after clk falls
  meas tran t1f   when v(p1)=$&mid    fall=1 td=$&fall
  meas tran t1df  when v(p1d)=$&mid   fall=1 td=$&fall
  meas tran t1br  when v(p1_b)=$&mid  rise=1 td=$&fall
  meas tran t1dbr when v(p1d_b)=$&mid rise=1 td=$&fall
  meas tran tsf   when v(smp)=$&mid   fall=1 td=$&fall
  meas tran t2r   when v(p2)=$&mid    rise=1 td=$&fall
  meas tran t2dr  when v(p2d)=$&mid   rise=1 td=$&fall
  meas tran t2bf  when v(p2_b)=$&mid  fall=1 td=$&fall
  meas tran t2dbf when v(p2d_b)=$&mid fall=1 td=$&fall

  * phase 2 to phase 1, after clk rises
  meas tran t2f   when v(p2)=$&mid    fall=1 td=$&rise
  meas tran t2df  when v(p2d)=$&mid   fall=1 td=$&rise
  meas tran t2br  when v(p2_b)=$&mid  rise=1 td=$&rise
  meas tran t2dbr when v(p2d_b)=$&mid rise=1 td=$&rise
  meas tran t1r   when v(p1)=$&mid    rise=1 td=$&rise
  meas tran t1dr  when v(p1d)=$&mid   rise=1 td=$&rise
  meas tran t1bf  when v(p1_b)=$&mid  fall=1 td=$&rise
  meas tran t1dbf when v(p1d_b)=$&mid fall=1 td=$&rise

  meas tran idd_avg avg i(vdd) from=$&start to=$&stop

  * Each value is printed under its figure's name, so the rows judge the
  * worst of both transitions, both edges and both clocks.
  let gap12 = vector(4)
  let gap12[0] = t2r - t1f
  let gap12[1] = t2r - t1df
  let gap12[2] = t2dr - t1f
  let gap12[3] = t2dr - t1df
  let gap21 = vector(4)
  let gap21[0] = t1r - t2f
  let gap21[1] = t1r - t2df
  let gap21[2] = t1dr - t2f
  let gap21[3] = t1dr - t2df
  let gap = vecmin(gap12)*1e9
  echo "gap_ns = $&gap"
  let gap = vecmin(gap21)*1e9
  echo "gap_ns = $&gap"

  let delay = vector(4)
  let delay[0] = t1df - t1f
  let delay[1] = t2df - t2f
  let delay[2] = t1dr - t1r
  let delay[3] = t2dr - t2r
  let delay_ns = vecmax(delay)*1e9
  echo "delay_ns = $&delay_ns"

  let skew = vector(8)
  let skew[0] = abs(t1f - t1br)
  let skew[1] = abs(t1df - t1dbr)
  let skew[2] = abs(t1r - t1bf)
  let skew[3] = abs(t1dr - t1dbf)
  let skew[4] = abs(t2r - t2bf)
  let skew[5] = abs(t2dr - t2dbf)
  let skew[6] = abs(t2f - t2br)
  let skew[7] = abs(t2df - t2dbr)
  let skew_ns = vecmax(skew)*1e9
  echo "skew_ns = $&skew_ns"

  let lead = (t2r - tsf)*1e9
  echo "smp_lead_ns = $&lead"
  let idd = -idd_avg*1e6
  echo "idd_ua = $&idd"
end
.endc

.end
