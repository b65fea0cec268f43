* lowest switching VDDL of LSCONV_X1

.param vl=1.32
xdut a x vddh vddl 0 LSCONV_X1
vvddh vddh 0 {vdd}
vvddl vddl 0 {vl}
va a 0 pwl(0 0 1n 0 1.1n {vl} 41n {vl} 41.1n 0)
cx x 0 10f

.control
* bisection of VDDL, step 0 at the top of the range and step 1 at the bottom
* Search in one run, so that one mismatch sample serves every step.
let bottom = 0.5
let top = 1.32
let low = bottom
let high = top
let step = 0
while step lt 12
  if step eq 0
    let volts = top
  else
    if step eq 1
      let volts = bottom
    else
      let volts = (low + high) / 2
    end
  end
  alterparam vl = $&volts
  reset
  tran 100p 81n 0 0.25n
  let supply = v(vddh)[0]
  * switched when X is above 90% of VDDH 39 ns after A rises and below 10% 39 ns after it falls
  meas tran x_after_rise FIND v(x) AT=40n
  meas tran x_after_fall FIND v(x) AT=80n
  let switched = (x_after_rise gt 0.9 * supply) and (x_after_fall lt 0.1 * supply)
  echo vddl_step$&step = $&volts
  echo switched_step$&step = $&switched
  if step gt 1
    if switched
      let high = volts
    else
      let low = volts
    end
  end
  let step = step + 1
end
.endc
.end
