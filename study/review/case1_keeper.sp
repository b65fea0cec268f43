* review case 1, keeper gating of the LSCONV_X1 trial against short pulses on A and at power-up

.control
set num_threads=1

* The circuits are built here because each process corner needs its own netlist.
* circbyline lowers the case of every line, so only lower-case file names are read.

set corner_list = ( tt ss )
set celsius_list = ( 25 125 )
set vddh_list = ( 3.3 3.6 )
set vddl_list = ( 1.2 1.08 )

* short pulses on A
let point = 1
while point le 2
  set k = $&point
  set corner = $corner_list[$k]
  set vddh = $vddh_list[$k]

  circbyline case 1 pulses $corner
  circbyline .lib lsconv_trial.lib $corner
  circbyline .lib lsconv_trial.lib cells
  circbyline .temp $celsius_list[$k]
  circbyline vhplan vddh_plan 0 $vddh
  circbyline vhfix vddh_fix 0 $vddh
  circbyline vl vddl 0 $vddl_list[$k]
  circbyline vpp pattern_plan 0 pulse(0 1 1n 10p 10p 10p 100n)
  circbyline vpf pattern_fix 0 pulse(0 1 1n 10p 10p 10p 100n)
  circbyline bap a_plan 0 v=v(vddl)*v(pattern_plan)
  circbyline baf a_fix 0 v=v(vddl)*v(pattern_fix)
  circbyline xplan a_plan x_plan vddh_plan vddl 0 lsconv_plan
  circbyline xfix a_fix x_fix vddh_fix vddl 0 lsconv_fix
  circbyline cxp x_plan 0 10f
  circbyline cxf x_fix 0 10f
  circbyline .nodeset v(xplan.lat)=0 v(xplan.lat_n)=$vddh v(xplan.lat_b)=$vddh v(xplan.lat_nb)=0 v(x_plan)=0
  circbyline .nodeset v(xfix.lat)=0 v(xfix.lat_n)=$vddh v(xfix.lat_b)=$vddh v(xfix.lat_nb)=0 v(x_fix)=0
  circbyline .end

  * The width counts at 50% of A, over 10 ps edges.
  foreach width 20 30 50 70 100 150 200 300 400 500 700 1000 1500 2000 3000 5000
    let flat = ($width - 10)*1e-12
    alter @vpp[pulse] = [ 0 1 1n 10p 10p $&flat 100n ]
    alter @vpf[pulse] = [ 0 1 1n 10p 10p $&flat 100n ]
    tran 10p 50n 0 50p

    foreach keeper plan fix
      meas tran start_lat find v(x{$keeper}.lat) at=0.9n
      meas tran start_lat_n find v(x{$keeper}.lat_n) at=0.9n
      meas tran lat_n_min min v(x{$keeper}.lat_n)
      meas tran lat_max max v(x{$keeper}.lat)
      meas tran x_max max v(x_{$keeper})
      meas tran lat find v(x{$keeper}.lat) at=50n
      meas tran lat_n find v(x{$keeper}.lat_n) at=50n
      meas tran lat_b find v(x{$keeper}.lat_b) at=50n
      meas tran lat_nb find v(x{$keeper}.lat_nb) at=50n
      meas tran x find v(x_{$keeper}) at=50n
      meas tran supply avg i(vh{$keeper}) from=40n to=50n
      let supply_na = -supply*1e9
      let half = $vddh/2
      set state = unmeasured
      if ((lat lt half) and (lat_n gt half)) or ((lat gt half) and (lat_n lt half))
        set state = valid
      else
        set state = invalid
      end
      echo pulse $corner $keeper $width ps: start lat $&start_lat lat_n $&start_lat_n during lat_n min $&lat_n_min lat max $&lat_max X max $&x_max
      echo final $corner $keeper $width ps: lat $&lat lat_n $&lat_n lat_b $&lat_b lat_nb $&lat_nb X $&x I(VDDH) $&supply_na nA $state
    end
    destroy all
  end

  * delay A to X of both arrangements, 100 ps edges
  alter @vpp[pulse] = [ 0 1 1n 100p 100p 10n 100n ]
  alter @vpf[pulse] = [ 0 1 1n 100p 100p 10n 100n ]
  tran 10p 25n 0 10p
  let input_half = $vddl_list[$k]/2
  let output_half = $vddh/2
  foreach keeper plan fix
    meas tran tplh trig v(a_{$keeper}) val=$&input_half rise=1 targ v(x_{$keeper}) val=$&output_half rise=1
    meas tran tphl trig v(a_{$keeper}) val=$&input_half fall=1 targ v(x_{$keeper}) val=$&output_half fall=1
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    echo delay $corner $keeper: tplh $&tplh_ps ps tphl $&tphl_ps ps
  end
  destroy all
  remcirc
  let point = point + 1
end

* power-up with VDDL and A at 0 V, tt 25 C
* The second pair widens MK2 to show how the keeper ratio selects the state.
set keeper_list = ( 'wk1=0.15u wk2=0.15u' 'wk1=0.15u wk2=0.3u' )
set keeper_name = ( equal unequal )
let point = 1
while point le 2
  set k = $&point
  circbyline case 1 power-up
  circbyline .lib lsconv_trial.lib tt
  circbyline .lib lsconv_trial.lib cells
  circbyline .temp 25
  circbyline vhplan vddh_plan 0 pwl(0 0 10u 3.3)
  circbyline vhfix vddh_fix 0 pwl(0 0 10u 3.3)
  circbyline vl vddl 0 0
  circbyline xplan 0 x_plan vddh_plan vddl 0 lsconv_plan $keeper_list[$k]
  circbyline xfix 0 x_fix vddh_fix vddl 0 lsconv_fix $keeper_list[$k]
  circbyline cxp x_plan 0 10f
  circbyline cxf x_fix 0 10f
  circbyline .end
  tran 10n 20u 0 10n
  foreach keeper plan fix
    meas tran lat find v(x{$keeper}.lat) at=20u
    meas tran lat_n find v(x{$keeper}.lat_n) at=20u
    meas tran lat_b find v(x{$keeper}.lat_b) at=20u
    meas tran lat_nb find v(x{$keeper}.lat_nb) at=20u
    meas tran x find v(x_{$keeper}) at=20u
    meas tran supply avg i(vh{$keeper}) from=15u to=20u
    let supply_na = -supply*1e9
    set state = unmeasured
    if ((lat lt 1.65) and (lat_n gt 1.65)) or ((lat gt 1.65) and (lat_n lt 1.65))
      set state = valid
    else
      set state = invalid
    end
    echo power-up tt $keeper $keeper_name[$k] keepers: lat $&lat lat_n $&lat_n lat_b $&lat_b lat_nb $&lat_nb X $&x I(VDDH) $&supply_na nA $state
  end
  destroy all
  remcirc
  let point = point + 1
end

* keeper against latch PMOS, both fully on with VDDH/2 across them
circbyline case 1 currents
circbyline .lib lsconv_trial.lib tt
circbyline .temp 25
circbyline vh vddh 0 3.3
circbyline vk keeper_drain 0 1.65
circbyline xk keeper_drain vddh 0 0 sg13_hv_nmos w=0.15u l=10u ng=1 m=1
circbyline vp pmos_drain 0 1.65
circbyline xp pmos_drain 0 vddh vddh sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
circbyline .end
op
let keeper_ua = -i(vk)*1e6
let pmos_ua = i(vp)*1e6
echo current tt 25 C VDDH 3.3 V: MK1 $&keeper_ua uA MP2 $&pmos_ua uA
destroy all
remcirc
.endc

.end
