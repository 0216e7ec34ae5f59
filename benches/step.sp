* step.sp   OTA step response in its integrator configurations
********************************************************************************

.include ../spice/sigzbp_ota.spice
.include ../spice/sigzbp_ref.spice

.include ota_loops.inc

* KLU cannot take the first time steps with the bench inductors, so this
* deck goes back to the default solver.
.option sparse

* ==============================================================================
* charge step
* ==============================================================================

* 0.2 pC pushed into each summing node for 20 ns, the way a switched branch
* delivers its charge, moves the output by about 19 mV a side.
.param iq=10u

istep1p 0 s1p pulse(0 {iq} 1u 1n 1n 20n 1)
istep1n s1n 0 pulse(0 {iq} 1u 1n 1n 20n 1)
istep2p 0 s2p pulse(0 {iq} 1u 1n 1n 20n 1)
istep2n s2n 0 pulse(0 {iq} 1u 1n 1n 20n 1)
istep3p 0 s3p pulse(0 {iq} 1u 1n 1n 20n 1)
istep3n s3n 0 pulse(0 {iq} 1u 1n 1n 20n 1)
istep4p 0 s4p pulse(0 {iq} 1u 1n 1n 20n 1)
istep4n s4n 0 pulse(0 {iq} 1u 1n 1n 20n 1)

* ==============================================================================
* analyses
* ==============================================================================

.control
set num_threads=1
save o1p o1n o2p o2n o3p o3n o4p o4n

tran 0.2n 4u 0 0.5n
foreach k 1 2 3 4
  let out{$k} = v(o{$k}p) - v(o{$k}n)
  meas tran start{$k} find out{$k} at=0.95u
  meas tran peak{$k} max out{$k} from=1u to=3u
  meas tran final{$k} avg out{$k} from=3.5u to=4u
  let over = 100*(peak{$k} - final{$k})/(final{$k} - start{$k})
  let step = 1e3*(final{$k} - start{$k})
  echo "step_mv = $&step"
  echo "overshoot_pct = $&over"
end
.endc

.end
