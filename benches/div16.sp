div16 ratio from the delay-line ring to the fastest band, hold and power
* ==============================================================================
* div16.sp  divide ratio over the input range, hold and power
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/div16.spice

.param vdd  = 1.8
.param f0   = 1e9
.param f1   = 300e6
.param sel  = 0
.param off  = 60n
.param on0  = 1
.param on1  = 1

.options method=trap

* ------------------------------------------------------------------------------
* Supplies, controls and clock drives
* ------------------------------------------------------------------------------
VDD   vdd  0   {vdd}
VSEL  sel  0   {vdd*sel}
VEN   en   0   pwl(0 0 5n 0 5.1n {vdd} {off} {vdd} {off+1e-10} 0)

VCK0  ck0s 0   pulse(0 {vdd*on0} 1n 50p 50p {0.5/f0-50p} {1/f0})
RCK0  ck0s ck0 200
VCK1  ck1s 0   pulse(0 {vdd*on1} 1n 50p 50p {0.5/f1-50p} {1/f1})
RCK1  ck1s ck1 200

* ------------------------------------------------------------------------------
* Divider under test, loaded by a logic input and route
* ------------------------------------------------------------------------------
XDUT  vdd 0 ck0 ck1 sel en q div16
CQ    q   0 10f

.control
set noaskquit
setplot const
let ratio = vector(4)
let hold  = -1

* Each input is run at both ends of its range while the other input toggles
* at the other end, so a leak through the mux would show in the ratio.
foreach case 0 1 2 3
  if $case = 0
    alterparam f0=1e9
    alterparam f1=300e6
    alterparam sel=0
    alterparam off=60n
    let stop = 110n
  end
  if $case = 1
    alterparam off=1u
    alterparam f0=1e9
    alterparam f1=300e6
    alterparam sel=1
    let stop = 130n
  end
  if $case = 2
    alterparam f0=300e6
    alterparam f1=1e9
    alterparam sel=0
    let stop = 130n
  end
  if $case = 3
    alterparam f0=300e6
    alterparam f1=1e9
    alterparam sel=1
    let stop = 50n
  end
  reset
  tran 10p $&stop
  let half = v(vdd)[0]/2
  let tq2 = -1
  let tq3 = -1
  meas tran tq2 when v(q)=$&half rise=2
  meas tran tq3 when v(q)=$&half rise=3
  if tq2 < 0 | tq3 < 0
    echo error: no divided output in case $case
    quit 1
  end

  * input edges counted over one output period, so the ratio is a whole number
  if $case = 0 | $case = 2
    let clock = v(ck0)
  else
    let clock = v(ck1)
  end
  let high   = clock gt half
  let points = length(high)
  let inside = (time gt tq2) * (time le tq3)
  let rising = high[1,points-1] * (1 - high[0,points-2]) * inside[1,points-1]
  let const.ratio[$case] = floor(mean(rising) * length(rising) + 0.5)

  * hold: Q must stay put for 40 ns after EN falls with the clock running
  if $case = 0
    let qmax = -10
    let qmin = -10
    meas tran qmax max v(q) from=65n to=105n
    meas tran qmin min v(q) from=65n to=105n
    if qmax < -5 | qmin < -5
      echo error: hold window not measured
      quit 1
    end
    let const.hold = qmax - qmin
  end
end

setplot const
let r0 = ratio[0]
let r1 = ratio[1]
let r2 = ratio[2]
let r3 = ratio[3]
echo div_ratio = $&r0
echo div_ratio_ck1_300mhz = $&r1
echo div_ratio_ck0_300mhz = $&r2
echo div_ratio_ck1 = $&r3
echo hold_swing_v = $&hold

* ------------------------------------------------------------------------------
* Ratio over the input range, three output periods a rate
* ------------------------------------------------------------------------------
* CK1 runs at delay-line ring rates with CK0 held low, as in the trim, and CK0
* at the ends of the band-search rates with CK1 held low. The last stages hold
* their nodes for up to 40 ns at 100 MHz, so a leaking node shows as a period
* of other than 16 edges.
alterparam off=2u
foreach case 0 1 2 3 4
  if $case = 0
    alterparam f1=100e6
    alterparam sel=1
  end
  if $case = 1
    alterparam f1=150e6
  end
  if $case = 2
    alterparam f1=200e6
  end
  if $case = 3
    alterparam f0=200e6
    alterparam sel=0
  end
  if $case = 4
    alterparam f0=1.8e9
  end
  if $case < 3
    alterparam on0=0
    alterparam on1=1
    alterparam f0=1e9
  else
    alterparam on0=1
    alterparam on1=0
    alterparam f1=300e6
  end
  reset
  if $case = 0
    let stop = 850n
  end
  if $case = 1
    let stop = 580n
  end
  if $case = 2
    let stop = 440n
  end
  if $case = 3
    let stop = 440n
  end
  if $case = 4
    let stop = 60n
  end
  if $case < 4
    tran 10p $&stop 0 25p
  else
    tran 10p $&stop
  end
  let half = v(vdd)[0]/2
  if $case < 3
    let clock = v(ck1)
  else
    let clock = v(ck0)
  end
  let high   = clock gt half
  let points = length(high)
  let rising = high[1,points-1] * (1 - high[0,points-2])
  foreach edge 2 3 4
    let tstart = -1
    let tend   = -1
    let next   = $edge + 1
    meas tran tstart when v(q)=$&half rise=$edge
    meas tran tend when v(q)=$&half rise=$&next
    if tstart < 0 | tend < 0
      echo error: no divided output in span case $case
      quit 1
    end
    let inside = (time gt tstart) * (time le tend)
    let count  = floor(mean(rising * inside[1,points-1]) * length(rising) + 0.5)
    echo span_ratio = $&count
  end
end

* ------------------------------------------------------------------------------
* Power at 700 MHz on CK0, over four output periods
* ------------------------------------------------------------------------------
alterparam f0=700e6
alterparam f1=700e6
alterparam sel=0
alterparam off=1u
alterparam on0=1
alterparam on1=1
reset
tran 10p 140n
let half = v(vdd)[0]/2
let t2 = -1
let t6 = -1
let iavg = 1
meas tran t2 when v(q)=$&half rise=2
meas tran t6 when v(q)=$&half rise=6
if t2 < 0 | t6 < 0
  echo error: no divided output at 700 MHz
  quit 1
end
meas tran iavg avg i(VDD) from=$&t2 to=$&t6
let power = -iavg*2*half*1e6
echo power_uw = $&power
.endc

.end
