* wake-up of LSLC_X1

* The first letter of a copy names the state it holds with VDDL at 0 V and the second the state that A calls
* for once VDDL is back. Copies hh and lh share the supply vddl_h and have A tied to it, copies hl and ll
* share vddl_l and have A at VSS. A DC sweep of VDDL from 0 V, started from the held states, finds the trip
* of each pair, and each transient starts from that sweep's solution. In the window a supply moves from lo
* to hi, then it goes to VDDL in rail_time.
.param dc=1 move_h=1 move_l=0 window=40m
.param lo_h=0 hi_h=0 lo_l=0 hi_l=0
.param ramp_share=1 stair_share=0 slope_time=10u hold=0.2u edge=0.5n rail_time=50n
.param t_window={ramp_share*2*window/vddl*slope_time + stair_share*17*hold}

* node sets of the inner nodes, volts, at first those of the held states
.param a_n_hh=0 lat_hh={vdd} lat_n_hh=0 lat_b_hh=0 lat_nb_hh={vdd} fb_hh={vdd} fb_n_hh=0 pu_hh={vdd} pu_n_hh={vdd}
+ x_hh={vdd} x_n_hh=0
.param a_n_hl=0 lat_hl={vdd} lat_n_hl=0 lat_b_hl=0 lat_nb_hl={vdd} fb_hl={vdd} fb_n_hl=0 pu_hl={vdd} pu_n_hl={vdd}
+ x_hl={vdd} x_n_hl=0
.param a_n_lh=0 lat_lh=0 lat_n_lh={vdd} lat_b_lh={vdd} lat_nb_lh=0 fb_lh=0 fb_n_lh={vdd} pu_lh={vdd} pu_n_lh={vdd}
+ x_lh=0 x_n_lh={vdd}
.param a_n_ll=0 lat_ll=0 lat_n_ll={vdd} lat_b_ll={vdd} lat_nb_ll=0 fb_ll=0 fb_n_ll={vdd} pu_ll={vdd} pu_n_ll={vdd}
+ x_ll=0 x_n_ll={vdd}

* unit waveforms: the sweep, the window as one ramp or as 17 held levels, and the way to the rail
v_sweep n_sweep 0 0
v_ramp n_ramp 0 pwl(0 0 {t_window+1n} {ramp_share})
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
v_rail n_rail 0 pwl(0 0 {t_window+1n} 0 {t_window+1n+rail_time} 1)

b_vddl_h n_vddl_h 0 v = {dc} * {vddl} * {move_h} * v(n_sweep) + (1 - {dc}) * ({lo_h} + ({hi_h} - {lo_h}) * (v(n_ramp) + v(n_stair)) + ({vddl} - {hi_h}) * v(n_rail))
b_vddl_l n_vddl_l 0 v = {dc} * {vddl} * {move_l} * v(n_sweep) + (1 - {dc}) * ({lo_l} + ({hi_l} - {lo_l}) * (v(n_ramp) + v(n_stair)) + ({vddl} - {hi_l}) * v(n_rail))
v_vddh n_vddh 0 {vdd}
v_vddl n_vddl 0 {vddl}

xhh n_vddl_h n_x_hh n_x_n_hh n_vddh n_vddl_h 0 LSLC_X1
xlh n_vddl_h n_x_lh n_x_n_lh n_vddh n_vddl_h 0 LSLC_X1
xhl 0 n_x_hl n_x_n_hl n_vddh n_vddl_l 0 LSLC_X1
xll 0 n_x_ll n_x_n_ll n_vddh n_vddl_l 0 LSLC_X1
c_x_hh n_x_hh 0 20f
c_x_n_hh n_x_n_hh 0 20f
c_x_lh n_x_lh 0 20f
c_x_n_lh n_x_n_lh 0 20f
c_x_hl n_x_hl 0 20f
c_x_n_hl n_x_n_hl 0 20f
c_x_ll n_x_ll 0 20f
c_x_n_ll n_x_n_ll 0 20f

.nodeset v(xhh.a_n)={a_n_hh} v(xhh.lat)={lat_hh} v(xhh.lat_n)={lat_n_hh} v(xhh.lat_b)={lat_b_hh}
+ v(xhh.lat_nb)={lat_nb_hh} v(xhh.fb)={fb_hh} v(xhh.fb_n)={fb_n_hh} v(xhh.pu)={pu_hh} v(xhh.pu_n)={pu_n_hh}
+ v(n_x_hh)={x_hh} v(n_x_n_hh)={x_n_hh}
.nodeset v(xhl.a_n)={a_n_hl} v(xhl.lat)={lat_hl} v(xhl.lat_n)={lat_n_hl} v(xhl.lat_b)={lat_b_hl}
+ v(xhl.lat_nb)={lat_nb_hl} v(xhl.fb)={fb_hl} v(xhl.fb_n)={fb_n_hl} v(xhl.pu)={pu_hl} v(xhl.pu_n)={pu_n_hl}
+ v(n_x_hl)={x_hl} v(n_x_n_hl)={x_n_hl}
.nodeset v(xlh.a_n)={a_n_lh} v(xlh.lat)={lat_lh} v(xlh.lat_n)={lat_n_lh} v(xlh.lat_b)={lat_b_lh}
+ v(xlh.lat_nb)={lat_nb_lh} v(xlh.fb)={fb_lh} v(xlh.fb_n)={fb_n_lh} v(xlh.pu)={pu_lh} v(xlh.pu_n)={pu_n_lh}
+ v(n_x_lh)={x_lh} v(n_x_n_lh)={x_n_lh}
.nodeset v(xll.a_n)={a_n_ll} v(xll.lat)={lat_ll} v(xll.lat_n)={lat_n_ll} v(xll.lat_b)={lat_b_ll}
+ v(xll.lat_nb)={lat_nb_ll} v(xll.fb)={fb_ll} v(xll.fb_n)={fb_n_ll} v(xll.pu)={pu_ll} v(xll.pu_n)={pu_n_ll}
+ v(n_x_ll)={x_ll} v(n_x_n_ll)={x_n_ll}

.control
set num_threads=1

* trips of the copies that change state, in steps of 1/600 of VDDL
* Each supply moves in a sweep of its own, with the other at 0 V, because ngspice's fallback at the fold of
* one copy can put another copy on its other branch.
dc v_sweep 0 1 0.0016667
alterparam move_h = 0
alterparam move_l = 1
reset
dc v_sweep 0 1 0.0016667
let half = v(n_vddh)[0] / 2
meas dc s_l when v(n_x_hl)=half cross=1
setplot dc1
let s_l = dc2.s_l
let vl = v(n_vddl)[0]
let vdd = v(n_vddh)[0]
let half = vdd / 2
meas dc s_h when v(n_x_lh)=half cross=1
let trip_h = s_h * vl
let trip_l = s_l * vl
echo sweep_h_trip = $&trip_h
echo sweep_l_trip = $&trip_l
echo sweep_vddl = $&vl
foreach copy hh lh
  foreach output x x_n
    let start = v(n_{$output}_{$copy})[0]
    echo sweep_{$copy}_{$output}_start = $&start
  end
  foreach stage lat_b lat_nb
    let start = v(x{$copy}.{$stage})[0]
    echo sweep_{$copy}_{$stage}_start = $&start
  end
  echo sweep_{$copy}_vddh = $&vdd
end
foreach copy hl ll
  foreach output x x_n
    let start = dc2.v(n_{$output}_{$copy})[0]
    echo sweep_{$copy}_{$output}_start = $&start
  end
  foreach stage lat_b lat_nb
    let start = dc2.v(x{$copy}.{$stage})[0]
    echo sweep_{$copy}_{$stage}_start = $&start
  end
  echo sweep_{$copy}_vddh = $&vdd
end
alterparam dc = 0
let window = 0.04

* VDDL from 0 V in 10 ns, then the window at the slope of a 10 us ramp and as held levels, time step 0.5 ns
foreach run fast slope held
  strcmp fast $run fast
  if $fast = 0
    let from_h = 0
    let from_l = 0
    alterparam lo_h = 0
    alterparam hi_h = 0
    alterparam lo_l = 0
    alterparam hi_l = 0
    alterparam ramp_share = 0
    alterparam stair_share = 0
    alterparam rail_time = 10n
    let stop = 111n
  else
    let lo_h = trip_h - window
    let hi_h = trip_h + window
    let lo_l = trip_l - window
    let hi_l = trip_l + window
    alterparam lo_h = $&lo_h
    alterparam hi_h = $&hi_h
    alterparam lo_l = $&lo_l
    alterparam hi_l = $&hi_l
    alterparam rail_time = 50n
    let from_h = floor((s_h - window / vl) * 600)
    let from_l = floor((s_l - window / vl) * 600)
    strcmp slope $run slope
    if $slope = 0
      alterparam ramp_share = 1
      alterparam stair_share = 0
      let stop = 2 * window / vl * 10u + 151n
    else
      alterparam ramp_share = 0
      alterparam stair_share = 1
      let stop = 17 * 0.2u + 151n
    end
  end
  foreach copy hh lh
    foreach node a_n lat lat_n lat_b lat_nb fb fb_n pu pu_n
      let level = v(x{$copy}.{$node})[from_h]
      alterparam {$node}_{$copy} = $&level
    end
    foreach output x x_n
      let level = v(n_{$output}_{$copy})[from_h]
      alterparam {$output}_{$copy} = $&level
    end
  end
  foreach copy hl ll
    foreach node a_n lat lat_n lat_b lat_nb fb fb_n pu pu_n
      let level = dc2.v(x{$copy}.{$node})[from_l]
      alterparam {$node}_{$copy} = $&level
    end
    foreach output x x_n
      let level = dc2.v(n_{$output}_{$copy})[from_l]
      alterparam {$output}_{$copy} = $&level
    end
  end
  reset
  tran 0.5n $&stop 0 0.5n
  let points = length(time)
  echo points_$run = $&points
  let last = length(time) - 1
  let half = v(n_vddh) / 2
  foreach copy hh hl lh ll
    foreach output x x_n
      let above = v(n_{$output}_{$copy}) gt half
      let crossings = mean(abs(above[1,last] - above[0,last-1])) * last
      let start = v(n_{$output}_{$copy})[0]
      let highest = vecmax(v(n_{$output}_{$copy}))
      let lowest = vecmin(v(n_{$output}_{$copy}))
      let level = v(n_{$output}_{$copy})[last]
      echo {$run}_{$copy}_{$output}_crossings = $&crossings
      echo {$run}_{$copy}_{$output}_start = $&start
      echo {$run}_{$copy}_{$output}_highest = $&highest
      echo {$run}_{$copy}_{$output}_lowest = $&lowest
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
.endc
.end
