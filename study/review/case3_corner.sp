* review case 3, LSCONV_X1 trial delay at ss against temperature

.lib lsconv_trial.lib ss
.lib lsconv_trial.lib cells

vh vddh 0 3.6
vl vddl 0 1.08

* A follows VDDL so that one alter sets both
vp pattern 0 pulse(0 1 1n 100p 100p 20n 40n)
ba a 0 v=v(vddl)*v(pattern)

x1 a x vddh vddl 0 lsconv_plan
cx x 0 10f

* MN1 and MP2 alone, biased at the latch trip point
vgn gn 0 1.08
vdn dn 0 1.8
xn dn gn 0 0 sg13_hv_nmos w=2.6u l=0.45u ng=1 m=1
vgp gp 0 0
vdp dp 0 1.8
xp dp gp vddh vddh sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1

.nodeset v(x1.lat)=0 v(x1.lat_n)=3.6 v(x1.lat_b)=3.6 v(x1.lat_nb)=0 v(x)=0

.control
set num_threads=1

* lowest switching VDDL at VDDH 3.6 V
* X must rise within 20 ns of the rising edge of A and fall within 20 ns of its falling edge.
alter vh dc = 3.6
foreach celsius -40 125
  option temp = $celsius
  let low = 0.5
  let high = 1.3
  let step = 0
  while step lt 8
    let trial = (low + high)/2
    alter vl dc = trial
    tran 50p 42n
    meas tran x_high find v(x) at=20.9n
    meas tran x_low find v(x) at=40.9n
    if (x_high gt 1.8) and (x_low lt 1.8)
      let high = trial
    else
      let low = trial
    end
    destroy all
    let step = step + 1
  end
  echo vddl_min ss $celsius C VDDH 3.6 V: $&high V
end

* switching at 0.97 V and -40 C
option temp = -40
alter vl dc = 0.97
tran 50p 42n
meas tran x_high find v(x) at=20.9n
meas tran x_low find v(x) at=40.9n
echo switch ss -40 C VDDL 0.97 V VDDH 3.6 V: X at 20.9 ns $&x_high V and at 40.9 ns $&x_low V
destroy all

* delay A to X
set vddh_list = ( 3.6 3.6 3.6 3.0 )
set celsius_list = ( -40 25 125 125 )
alter vl dc = 1.08
let point = 1
while point le 4
  set k = $&point
  alter vh dc = $vddh_list[$k]
  option temp = $celsius_list[$k]
  tran 10p 42n 0 10p
  meas tran tplh trig v(a) val=0.54 rise=1 targ v(x) val=$vddh_list[$k]/2 rise=1
  meas tran tphl trig v(a) val=0.54 fall=1 targ v(x) val=$vddh_list[$k]/2 fall=1
  let tplh_ps = tplh*1e12
  let tphl_ps = tphl*1e12
  echo delay ss $celsius_list[$k] C VDDL 1.08 V VDDH $vddh_list[$k] V: tplh $&tplh_ps ps tphl $&tphl_ps ps
  destroy all
  let point = point + 1
end

* delay A to X near the lowest VDDL
alter vh dc = 3.6
foreach celsius -40 125
  option temp = $celsius
  foreach supply 0.97 1.00 1.04
    alter vl dc = $supply
    tran 10p 42n 0 10p
    meas tran tplh trig v(a) val=$supply/2 rise=1 targ v(x) val=1.8 rise=1
    meas tran tphl trig v(a) val=$supply/2 fall=1 targ v(x) val=1.8 fall=1
    let tplh_ps = tplh*1e12
    let tphl_ps = tphl*1e12
    echo delay ss $celsius C VDDL $supply V VDDH 3.6 V: tplh $&tplh_ps ps tphl $&tphl_ps ps
    destroy all
  end
end

* trip-point currents
alter vl dc = 1.08
set vddh_list = ( 3.6 3.6 3.0 )
set celsius_list = ( -40 125 125 )
let point = 1
while point le 3
  set k = $&point
  alter vh dc = $vddh_list[$k]
  alter vdn dc = $vddh_list[$k]/2
  alter vdp dc = $vddh_list[$k]/2
  option temp = $celsius_list[$k]
  op
  let mn1_ua = -i(vdn)*1e6
  let mp2_ua = i(vdp)*1e6
  let ratio = mn1_ua/mp2_ua
  echo current ss $celsius_list[$k] C VDDH $vddh_list[$k] V: MN1 $&mn1_ua uA MP2 $&mp2_ua uA ratio $&ratio
  destroy all
  let point = point + 1
end
.endc

.end
