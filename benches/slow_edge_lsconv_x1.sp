* slow edges of LSCONV_X1

* A of copy r rises from 0 V to VDDL and A of copy f falls from VDDL to 0 V. A DC sweep from the rail that
* A leaves finds each copy's trip, and each transient starts from that sweep's solution 40 mV before it.
* In the window A moves from lo to hi, then it goes to the rail (end) in 50 ns.
.param dc=1 move_r=1 move_f=0 window=40m
.param lo_r=0 hi_r=0 end_r={vddl} lo_f={vddl} hi_f={vddl} end_f=0
.param ramp_share=1 stair_share=0 slope_time=1u hold=0.2u edge=0.5n
.param t_window={ramp_share*2*window/vddl*slope_time + stair_share*17*hold}

* node sets of the inner nodes, volts, at first those of the states that A holds at the start of the sweep
.param a_n_r={vddl} lat_r=0 lat_n_r={vdd} lat_b_r={vdd} lat_nb_r=0 x_r=0
.param a_n_f=0 lat_f={vdd} lat_n_f=0 lat_b_f=0 lat_nb_f={vdd} x_f={vdd}

* unit waveforms: the sweep, the window as one ramp or as 17 held levels, and the way to the rail
v_sweep n_sweep 0 0
v_ramp n_ramp 0 pwl(0 0 {t_window} {ramp_share})
v_stair n_stair 0 pwl(
+ {1*hold} 0 {1*hold+edge} {1/16*stair_share}
+ {2*hold} {1/16*stair_share} {2*hold+edge} {2/16*stair_share}
+ {3*hold} {2/16*stair_share} {3*hold+edge} {3/16*stair_share}
+ {4*hold} {3/16*stair_share} {4*hold+edge} {4/16*stair_share}
+ {5*hold} {4/16*stair_share} {5*hold+edge} {5/16*stair_share}
+ {6*hold} {5/16*stair_share} {6*hold+edge} {6/16*stair_share}
+ {7*hold} {6/16*stair_share} {7*hold+edge} {7/16*stair_share}
+ {8*hold} {7/16*stair_share} {8*hold+edge} {8/16*stair_share}
+ {9*hold} {8/16*stair_share} {9*hold+edge} {9/16*stair_share}
+ {10*hold} {9/16*stair_share} {10*hold+edge} {10/16*stair_share}
+ {11*hold} {10/16*stair_share} {11*hold+edge} {11/16*stair_share}
+ {12*hold} {11/16*stair_share} {12*hold+edge} {12/16*stair_share}
+ {13*hold} {12/16*stair_share} {13*hold+edge} {13/16*stair_share}
+ {14*hold} {13/16*stair_share} {14*hold+edge} {14/16*stair_share}
+ {15*hold} {14/16*stair_share} {15*hold+edge} {15/16*stair_share}
+ {16*hold} {15/16*stair_share} {16*hold+edge} {stair_share})
v_rail n_rail 0 pwl(0 0 {t_window} 0 {t_window+50n} 1)

xr n_a_r n_x_r n_vddh n_vddl 0 LSCONV_X1
b_a_r n_a_r 0 v = {dc} * {vddl} * {move_r} * v(n_sweep) + (1 - {dc}) * ({lo_r} + ({hi_r} - {lo_r}) * (v(n_ramp) + v(n_stair)) + ({end_r} - {hi_r}) * v(n_rail))
c_x_r n_x_r 0 20f
xf n_a_f n_x_f n_vddh n_vddl 0 LSCONV_X1
b_a_f n_a_f 0 v = {dc} * {vddl} * (1 - {move_f} * v(n_sweep)) + (1 - {dc}) * ({lo_f} + ({hi_f} - {lo_f}) * (v(n_ramp) + v(n_stair)) + ({end_f} - {hi_f}) * v(n_rail))
c_x_f n_x_f 0 20f
v_vddh n_vddh 0 {vdd}
v_vddl n_vddl 0 {vddl}

.nodeset v(xr.a_n)={a_n_r} v(xr.lat_b)={lat_b_r} v(xr.lat_nb)={lat_nb_r} v(n_x_r)={x_r}
.nodeset v(xf.a_n)={a_n_f} v(xf.lat_b)={lat_b_f} v(xf.lat_nb)={lat_nb_f} v(n_x_f)={x_f}
.ic v(xr.lat)={lat_r} v(xr.lat_n)={lat_n_r} v(xf.lat)={lat_f} v(xf.lat_n)={lat_n_f}

.control
set num_threads=1

* trips, in steps of 1/600 of VDDL
* Each copy's input moves in a sweep of its own, because ngspice's fallback at the fold of one copy can put
* the other copy on its other branch.
dc v_sweep 0 1 0.0016667
alterparam move_r = 0
alterparam move_f = 1
reset
dc v_sweep 0 1 0.0016667
let half = v(n_vddh)[0] / 2
meas dc s_f when v(n_x_f)=half cross=1
setplot dc1
let s_f = dc2.s_f
let vl = v(n_vddl)[0]
let vdd = v(n_vddh)[0]
let half = vdd / 2
meas dc s_r when v(n_x_r)=half cross=1
let trip_r = s_r * vl
let trip_f = (1 - s_f) * vl
echo sweep_r_trip = $&trip_r
echo sweep_f_trip = $&trip_f
echo sweep_vddl = $&vl
let window = 0.04
let lo_r = trip_r - window
let hi_r = trip_r + window
let lo_f = trip_f + window
let hi_f = trip_f - window
alterparam dc = 0
alterparam lo_r = $&lo_r
alterparam hi_r = $&hi_r
alterparam lo_f = $&lo_f
alterparam hi_f = $&hi_f

* node sets from each sweep's last point before its window
let from_r = floor((s_r - window / vl) * 600)
let from_f = floor((s_f - window / vl) * 600)
foreach node a_n lat_b lat_nb lat lat_n
  let level = v(xr.{$node})[from_r]
  alterparam {$node}_r = $&level
  let level = dc2.v(xf.{$node})[from_f]
  alterparam {$node}_f = $&level
end
foreach output x
  let level = v(n_{$output}_r)[from_r]
  alterparam {$output}_r = $&level
  let level = dc2.v(n_{$output}_f)[from_f]
  alterparam {$output}_f = $&level
end

* the window at the slope of a 1 us ramp and as held levels, time step 0.5 ns
foreach run slope held
  strcmp differs $run slope
  if $differs = 0
    alterparam ramp_share = 1
    alterparam stair_share = 0
    let stop = 2 * window / vl * 1u + 150n
  else
    alterparam ramp_share = 0
    alterparam stair_share = 1
    let stop = 17 * 0.2u + 150n
  end
  reset
  tran 0.5n $&stop 0 0.5n
  let points = length(time)
  echo points_$run = $&points
  let last = length(time) - 1
  let half = v(n_vddh) / 2
  foreach copy r f
    foreach output x
      let above = v(n_{$output}_{$copy}) gt half
      let crossings = mean(abs(above[1,last] - above[0,last-1])) * last
      let start = v(n_{$output}_{$copy})[0]
      let level = v(n_{$output}_{$copy})[last]
      echo {$run}_{$copy}_{$output}_crossings = $&crossings
      echo {$run}_{$copy}_{$output}_start = $&start
      echo {$run}_{$copy}_{$output} = $&level
    end
    foreach stage lat_b lat_nb
      let above = v(x{$copy}.{$stage}) gt half
      let crossings = mean(abs(above[1,last] - above[0,last-1])) * last
      let start = v(x{$copy}.{$stage})[0]
      let level = v(x{$copy}.{$stage})[last]
      echo {$run}_{$copy}_{$stage}_crossings = $&crossings
      echo {$run}_{$copy}_{$stage}_start = $&start
      echo {$run}_{$copy}_{$stage} = $&level
    end
    let vddh = v(n_vddh)[last]
    echo {$run}_{$copy}_vddh = $&vddh
  end
  setplot dc1
end

* nine node sets of lat and lat_n with A held high in copy r and low in copy f, time step at most 50 ns
alterparam lo_r = $&vl
alterparam hi_r = $&vl
alterparam lo_f = 0
alterparam hi_f = 0
foreach lat 0 1 2
  foreach lat_n 0 1 2
    let level = $lat * vdd / 2
    alterparam lat_r = $&level
    alterparam lat_f = $&level
    let level = $lat_n * vdd / 2
    alterparam lat_n_r = $&level
    alterparam lat_n_f = $&level
    reset
    tran 10n 2u 0 50n
    set run = set_{$lat}{$lat_n}
    let last = length(time) - 1
    foreach copy r f
      foreach output x
        let level = v(n_{$output}_{$copy})[last]
        echo {$run}_{$copy}_{$output} = $&level
      end
      let lat_b = v(x{$copy}.lat_b)[last]
      let lat_nb = v(x{$copy}.lat_nb)[last]
      let vddh = v(n_vddh)[last]
      echo {$run}_{$copy}_lat_b = $&lat_b
      echo {$run}_{$copy}_lat_nb = $&lat_nb
      echo {$run}_{$copy}_vddh = $&vddh
    end
    setplot dc1
  end
end
.endc
.end
