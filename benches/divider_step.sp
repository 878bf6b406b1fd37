* divider_step: tap step of the divider on the response test step, switch open
vvdd vdd 0 {vdd}
vvref vref_source 0 0.8
rvref vref_source vref 1k

* RAIL STEP (1.15 V to 1.03 V, 1 ns edge, settled hold before)
vstep step 0 pwl(0 1.15 20n 1.15 21n 1.03)
rstep step rail 5

xdut rail tap 0 vdd vref ref 0 divider

* STAGE 1 GATES
ctap tap 0 270f
cref ref 0 270f

.control
save v(tap)
tran 0.1n 30n
meas tran tap_before find v(tap) at=19n
meas tran tap_after find v(tap) at=26n
let fall = tap_before - tap_after
let ideal = 0.12 * 60 / 81
* no figure unless the tap fell by at least half the ideal step
if fall > ideal / 2
  let step_error_mv = (fall - ideal) * 1000
  echo "step_error_mv = $&step_error_mv"
end
.endc
.end
