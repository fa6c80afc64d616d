* mazurka-clock injection bench: ring and bandbank at 700 MHz
* ==============================================================================
* injection.sp  injection strength, tuning and tap timing
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/ring.spice
.include circuits/bandbank.spice

.param vdd=1.8
.options method=trap

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

VDD   vdd    0  {vdd}
VREG  vreg   0  1.2
VEN   inj_en 0  0
VC3   vc3    0  0.9

* band 0111, mid band
VB0   b0     0  {vdd}
VB1   b1     0  {vdd}
VB2   b2     0  {vdd}
VB3   b3     0  0

* pulse generator stand-in, 180 ps FWHM behind 200 ohm
VPG   pgen   0  PULSE(0 {vdd} 8n 50p 50p 130p 1u)
RPG   pgen   pulse  200
CPG   pulse  0  5f

* ------------------------------------------------------------------------------
* Ring under test
* ------------------------------------------------------------------------------

XRING vreg vdd 0 pulse inj_en vc3 n1 n2 n3 n4 n5 ring
XBANK 0 n1 n2 n3 n4 n5 b0 b1 b2 b3 bandbank

* level shifter input on the tap
CLS   n5 0 3f

.ic v(n1)=0 v(n2)=1 v(n3)=0 v(n4)=1 v(n5)=0.5

.control
set fail = 0

* ------------------------------------------------------------------------------
* Free-running tuning, injection off
* ------------------------------------------------------------------------------

foreach point 100 120 145 115 125
  let vr = $point/100
  alter VREG dc = $&vr
  tran 10p 16n uic
  let vh = $point/200
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(n4)=$&vh td=5n rise=1
  meas tran t2 when v(n4)=$&vh td=5n rise=5
  if t1 < 0
    set fail = 1
  end
  if t2 < 0
    set fail = 1
  end
  let per = (t2 - t1)/4
  set period$point = "$&per"
  let vsup = mean(v(vdd))
  set vddv = "$&vsup"
end
if $fail = 1
  echo "injection: free-running measurement failed"
  quit 1
end

let f100 = 1e-6/$period100
let f120 = 1e-6/$period120
let f145 = 1e-6/$period145
echo "f_vreg100_mhz = $&f100"
echo "f_vreg120_mhz = $&f120"
echo "f_vreg145_mhz = $&f145"

* 700 MHz point and gain from a parabola through 1.15, 1.20 and 1.25 V
let target = 1/700e6
let slope1 = ($period120 - $period115)/0.05
let slope2 = ($period125 - $period120)/0.05
let curve = (slope2 - slope1)/0.1
let v700 = 1.2
let dv = 0
let step = 0
repeat 6
  let tv = $period120 + (slope1 + slope2)/2*dv + curve/2*dv*dv
  let kv = (slope1 + slope2)/2 + curve*dv
  let step = (target - tv)/kv
  let dv = dv + step
end
let v700 = 1.2 + dv
let ktps = -((slope1 + slope2)/2 + curve*dv)*1e12
echo "kt_ps_per_v = $&ktps"
echo "vreg_700_v = $&v700"
set v700 = "$&v700"

* ------------------------------------------------------------------------------
* Reference run at 700 MHz, pulse gated off
* ------------------------------------------------------------------------------

alter VREG dc = $v700
tran 10p 18n uic
let vh = $v700/2
set vh = "$&vh"
let r1 = -1
let r2 = -1
let r3 = -1
let a1 = -1
let a2 = -1
let n1rise = -1
meas tran a1 when v(n4)=$vh td=3n rise=1
meas tran a2 when v(n4)=$vh td=3n rise=5
meas tran n1rise when v(n1)=$vh td=8n rise=1
meas tran r1 when v(n4)=$vh td=12.5n rise=1
meas tran r2 when v(n4)=$vh td=12.5n rise=2
meas tran r3 when v(n4)=$vh td=12.5n rise=3
meas tran iring avg i(VREG) from=3n to=7.5n
meas tran gateoff max v(xring.gate) from=7.5n to=9n
if a1 < 0
  set fail = 1
end
if a2 < 0
  set fail = 1
end
if n1rise < 0
  set fail = 1
end
if r1 < 0
  set fail = 1
end
if r3 < 0
  set fail = 1
end
if $fail = 1
  echo "injection: reference run failed"
  quit 1
end
let t700 = (a2 - a1)/4
let f700 = 1e-6/t700
let iua = -iring*1e6
let gmv = gateoff*1000
echo "f_700_mhz = $&f700"
echo "iring_700_ua = $&iua"
echo "gate_off_mv = $&gmv"
set t700 = "$&t700"
set n1rise = "$&n1rise"
set r1 = "$&r1"
set r2 = "$&r2"
set r3 = "$&r3"

alter VEN dc = $vddv

* ------------------------------------------------------------------------------
* Pulse sweep over one period for the stable point with N1 rising
* ------------------------------------------------------------------------------

set found = 0
set dprev = 0
set best = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let tp = 8n + $k*$t700/10
  set tp = "$&tp"
  let tstart = tp - 115p
  alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
  tran 10p 18n uic
  let e1 = -1
  let e3 = -1
  meas tran e1 when v(n4)=$vh td=12.5n rise=1
  meas tran e2 when v(n4)=$vh td=12.5n rise=2
  meas tran e3 when v(n4)=$vh td=12.5n rise=3
  if e1 < 0
    set fail = 1
  end
  if e3 < 0
    set fail = 1
  end
  let shift = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
  if $k > 0
    if ($dprev) < 0
      if shift >= 0
        let tcross = $tp - ($t700/10)*shift/(shift - ($dprev))
        let phase = (tcross - $n1rise)/$t700
        let phase = abs(phase - floor(phase + 0.5))
        if phase < $best
          set best = "$&phase"
          set tcross = "$&tcross"
          let slope = (shift - ($dprev))/($t700/10)
          set slope = "$&slope"
          set found = 1
        end
      end
    end
  end
  let shiftps = shift*1e12
  echo "sweep $k shift $&shiftps ps"
  set dprev = "$&shift"
end
if $fail = 1
  echo "injection: pulse sweep failed"
  quit 1
end
if $found = 0
  echo "injection: no stable injection point found"
  quit 1
end

* one secant step onto the stable point
let tstart = $tcross - 115p
alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
tran 10p 18n uic
let e1 = -1
let e3 = -1
meas tran e1 when v(n4)=$vh td=12.5n rise=1
meas tran e2 when v(n4)=$vh td=12.5n rise=2
meas tran e3 when v(n4)=$vh td=12.5n rise=3
if e1 < 0
  quit 1
end
if e3 < 0
  quit 1
end
let shift = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
let tlock = $tcross - shift/($slope)
set tlock = "$&tlock"

* ------------------------------------------------------------------------------
* Stable point: residual shift and tap delays
* ------------------------------------------------------------------------------

let tstart = $tlock - 115p
alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
tran 10p 18n uic
let e1 = -1
let e3 = -1
let prise = -1
let pfall = -1
meas tran e1 when v(n4)=$vh td=12.5n rise=1
meas tran e2 when v(n4)=$vh td=12.5n rise=2
meas tran e3 when v(n4)=$vh td=12.5n rise=3
let half = $vddv/2
meas tran prise when v(pulse)=$&half rise=1
meas tran pfall when v(pulse)=$&half fall=1
if e1 < 0
  quit 1
end
if e3 < 0
  quit 1
end
if prise < 0
  quit 1
end
if pfall < 0
  quit 1
end
let pmid = (prise + pfall)/2
let d3 = -1
let d4 = -1
let d5 = -1
meas tran d3 when v(n3)=$vh td=$&pmid rise=1
meas tran d4 when v(n4)=$vh td=$&pmid rise=1
meas tran d5 when v(n5)=$vh td=$&pmid rise=1
if d3 < 0
  quit 1
end
if d4 < 0
  quit 1
end
if d5 < 0
  quit 1
end
let shift0 = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
set shift0 = "$&shift0"
let s0ps = shift0*1e12
let tap3 = (d3 - pmid)*1e12
let tap4 = (d4 - pmid)*1e12
let tap5 = (d5 - pmid)*1e12
echo "lock_residual_ps = $&s0ps"
echo "tap_n3_ps = $&tap3"
echo "tap_n4_ps = $&tap4"
echo "tap_n5_ps = $&tap5"

* ------------------------------------------------------------------------------
* Realignment fraction, one pulse at 100 ps phase error
* ------------------------------------------------------------------------------

* 100 ps is the error one reference period of a 1 % period error builds at N = 7
foreach side 1 -1
  let tstart = $tlock + $side*100p - 115p
  alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
  tran 10p 18n uic
  let e1 = -1
  let e3 = -1
  meas tran e1 when v(n4)=$vh td=12.5n rise=1
  meas tran e2 when v(n4)=$vh td=12.5n rise=2
  meas tran e3 when v(n4)=$vh td=12.5n rise=3
  if e1 < 0
    quit 1
  end
  if e3 < 0
    quit 1
  end
  let shift = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
  let beta = (shift - ($shift0))/($side*100p)
  if $side > 0
    echo "beta_early = $&beta"
  else
    echo "beta_late = $&beta"
  end
end

* ------------------------------------------------------------------------------
* Slope control at the stable point
* ------------------------------------------------------------------------------

let tstart = $tlock - 115p
alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
foreach vc 0.4 1.4
  alter VC3 dc = $vc
  tran 10p 18n uic
  let e1 = -1
  let e3 = -1
  meas tran e1 when v(n4)=$vh td=12.5n rise=1
  meas tran e2 when v(n4)=$vh td=12.5n rise=2
  meas tran e3 when v(n4)=$vh td=12.5n rise=3
  if e1 < 0
    quit 1
  end
  if e3 < 0
    quit 1
  end
  let shift = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
  set shiftvc$vc = "$&shift"
end
let vc3ps = (($shiftvc1.4) - ($shiftvc0.4))*1e12
echo "vc3_shift_ps = $&vc3ps"

* same with the ring 100 ps early
let tstart = $tlock + 100p - 115p
alter @VPG[pulse] = [ 0 $vddv $&tstart 50p 50p 130p 1u ]
foreach vc 0.4 1.4
  alter VC3 dc = $vc
  tran 10p 18n uic
  let e1 = -1
  let e3 = -1
  meas tran e1 when v(n4)=$vh td=12.5n rise=1
  meas tran e2 when v(n4)=$vh td=12.5n rise=2
  meas tran e3 when v(n4)=$vh td=12.5n rise=3
  if e1 < 0
    quit 1
  end
  if e3 < 0
    quit 1
  end
  let shift = ((e1 - $r1) + (e2 - $r2) + (e3 - $r3))/3
  set earlyvc$vc = "$&shift"
end
let vc3eps = (($earlyvc1.4) - ($earlyvc0.4))*1e12
echo "vc3_shift_early_ps = $&vc3eps"

quit 0
.endc

.end
