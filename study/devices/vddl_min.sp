* lowest switching VDDL of LSCONV_X1, judged as in the bench vddl_min_lsconv_x1

.include circuit.sp

vh vddh 0 {supply_high}
vl vddl 0 {supply_low}
vp pattern 0 pwl(0 0 1n 0 {1n+edge} 1 41n 1 {41n+edge} 0)
ba a 0 v=v(vddl)*v(pattern)

.control
set num_threads=1
echo time_step = $&time_step

* The range reaches above the bench's 1.32 V, because a wide latch PMOS needs more than the specification's
* VDDL to switch and the search must hold its top.
let top = 1.8
let bottom = 0.3
let high = top
let low = bottom

* bisection of VDDL, step 0 at the top of the range and step 1 at the bottom
let step = 0
while step lt 13
  let trial = (high + low)/2
  if step = 0
    let trial = top
  end
  if step = 1
    let trial = bottom
  end
  alter vl dc = trial
  tran $&time_step 81n

  * switched when X is above 90% of VDDH 39 ns after A rises and below 10% 39 ns after it falls
  meas tran x_after_rise find v(x) at=40n
  meas tran x_after_fall find v(x) at=80n
  let switched = (x_after_rise gt 0.9*supply_high) and (x_after_fall lt 0.1*supply_high)

  set index = "$&step"
  echo vddl_step$index = $&trial
  echo switched_step$index = $&switched
  if step ge 2
    if switched
      let high = trial
    else
      let low = trial
    end
  end
  destroy all
  let step = step + 1
end
.endc

.end
