slope shift of the injected ring against VC3 at 700 MHz
* ==============================================================================
* slope.sp  slope shift delta against VC3, balance point and gain
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/refbuf.spice
.include circuits/pulsegen.spice
.include circuits/ring.spice
.include circuits/bandbank.spice
.include circuits/lvlshift.spice
.include circuits/outbuf.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd = 1.8

.options method=trap
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------
VDD     VDD      0  {vdd}
VREG    VREG     0  1.2
VINJ    INJ_EN   0  0
VB0     B0       0  0
VB1     B1       0  0
VB2     B2       0  0
VB3     B3       0  {vdd}

* VC3 staircase, 0.5 to 1.3 V in nine levels of four reference periods. Each
* step falls 2 ns before a reference edge, so that no step lands between the
* E0 and E4 of a measured period.
VVC3    VC3      0  PWL(0 0.5 113n 0.5 113.1n 0.6 153n 0.6 153.1n 0.7
+                         193n 0.7 193.1n 0.8 233n 0.8 233.1n 0.9 273n 0.9
+                         273.1n 1.0 313n 1.0 313.1n 1.1 353n 1.1 353.1n 1.2
+                         393n 1.2 393.1n 1.3 436n 1.3)

* ------------------------------------------------------------------------------
* Reference and injection path
* ------------------------------------------------------------------------------
VREFGEN REFGEN   0  PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
RREF    REFGEN   REF_CLK  50
CREFPAD REF_CLK  0  150f
XREFBUF VDD 0 REF_CLK REFB  refbuf
XPULSE  VDD 0 REFB    PULSE pulsegen
CWREFB  REFB     0  4f    $ est. wire
CWPULSE PULSE    0  6f    $ est. wire, ring and edge selector
CSEL    PULSE    0  3f    $ edge selector and polarity sampler inputs

* ------------------------------------------------------------------------------
* Injected ring and its loads
* ------------------------------------------------------------------------------
XRING   VREG VDD 0 PULSE INJ_EN VC3 N1 N2 N3 N4 N5  ring
XBANK   0 N1 N2 N3 N4 N5 B0 B1 B2 B3               bandbank
XSHIFT  VDD 0 N5   SOUT     lvlshift
CWSOUT  SOUT     0  20f   $ est. wire
CSOUT   SOUT     0  36f   $ bbpd, vcdl, edgesel and div16 inputs
XOUT    VDD 0 SOUT CLK_OUT  outbuf
CWOUT   CLK_OUT  0  150f  $ est. wire, route to the next stage
XLOAD   CLK_OUT 0 0 VDD VDD LOAD_OUT sky130_fd_sc_hd__clkbuf_16
CLOAD   LOAD_OUT 0  500f

.ic v(N1)=0 v(N2)=1.2 v(N3)=0 v(N4)=1.2

.control
let half        = supply/2
let f_try       = 0
let v_try       = 0
let pulse_to_e0 = 0
let ref_delay   = 5n
let tries       = 0
let right       = 0

* ------------------------------------------------------------------------------
* Free-running trim of VREG to 700 MHz
* ------------------------------------------------------------------------------
* Secant steps on VREG to within 0.01 %, so that the realignment left by the
* trim stays under 1 ps. The band moves by two codes, at most three times,
* while VREG lies outside 1.10 to 1.35 V, so that the ring runs near the middle
* of its window as the band search leaves it.
let code    = 7
let attempt = 0
let trimmed = 0
while attempt < 4
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let vb0  = bit0*supply
  let vb1  = bit1*supply
  let vb2  = bit2*supply
  let vb3  = bit3*supply
  alter VB0 dc = $&vb0
  alter VB1 dc = $&vb1
  alter VB2 dc = $&vb2
  alter VB3 dc = $&vb3
  let v_a  = 1.15
  let v_b  = 1.30
  let f_a  = 0
  let f_b  = 0
  let step = 0
  while step < 7
    if step = 0
      let v_try = v_a
    end
    if step = 1
      let v_try = v_b
    end
    if step > 1
      let v_try = v_b + (700e6 - f_b)*(v_b - v_a)/(f_b - f_a)
      let v_a = v_b
      let f_a = f_b
      let v_b = v_try
    end
    if v_try > 1.6
      let v_try = 1.6
    end
    if v_try < 0.85
      let v_try = 0.85
    end
    alter VREG dc = $&v_try
    tran 10p 30n 0 10p uic
    let ring_half = v_try/2
    let t_first = -1
    let t_last  = -1
    meas tran t_first when v(N5)=$&ring_half rise=1 td=6n
    meas tran t_last  when v(N5)=$&ring_half rise=7 td=6n
    if t_first < 0 | t_last < 0
      echo "slope: free-running ring did not oscillate at VREG $&v_try"
      quit 1
    end
    let f_try = 6/(t_last - t_first)
    echo "trim: band $&code  vreg $&v_try  free-running $&f_try"
    if step = 0
      let f_a = f_try
    else
      let f_b = f_try
    end
    let step = step + 1
    if step > 2 & abs(f_try - 700e6) < 70e3
      let step = 7
    end
    destroy
  end
  if abs(f_try - 700e6) > 0.35e6
    echo "slope: VREG trim did not converge"
    quit 1
  end
  let trimmed = 1
  if v_try > 1.35 & code > 1 & attempt < 3
    let code = code - 2
    let trimmed = 0
  end
  if v_try < 1.1 & code < 14 & attempt < 3
    let code = code + 2
    let trimmed = 0
  end
  let attempt = attempt + 1
  if trimmed = 1
    let attempt = 4
  end
end
if v_try > 1.5 | v_try < 0.95
  echo "slope: no band reaches 700 MHz inside the VREG window"
  quit 1
end
let vreg_700 = v_try
let t_ring   = 1/f_try

* ------------------------------------------------------------------------------
* Injected run over the VC3 staircase
* ------------------------------------------------------------------------------
* The injection has two stable points per ring period. In the right one E0
* follows PULSE by 0.6 to 0.9 ring periods, in the other by 0.2 to 0.5. When
* the ring settles with E0 under half a ring period after PULSE, the reference
* is moved by half a ring period and the run repeated.
alter VINJ dc = $&supply
while tries < 2
  tran 10p 436n 0 10p uic
  let p_check = -1
  let e_check = -1
  meas tran p_check when v(PULSE)=$&half rise=8
  meas tran e_check when v(SOUT)=$&half rise=1 td=$&p_check
  if p_check < 0 | e_check < 0
    echo "slope: no injected edge in the first levels"
    quit 1
  end
  let pulse_to_e0 = e_check - p_check
  if pulse_to_e0 > 0.5*t_ring
    let right = 1
    let tries = 2
  else
    let ref_delay = ref_delay + t_ring/2
    alter @VREFGEN[pulse] = [ 0 $&supply $&ref_delay 100p 100p 4.9n 10n ]
    destroy
  end
  let tries = tries + 1
end
if right = 0
  echo "slope: the ring locks with E0 next to PULSE from both starts"
  quit 1
end

* ------------------------------------------------------------------------------
* Delta in the last two periods of every level
* ------------------------------------------------------------------------------
let levels  = 9
let vc3_at  = vector(9)
let delta   = vector(9)
let spread  = 0
let level   = 0
while level < levels
  let vc3_at[level] = 0.5 + 0.1*level
  let sum  = 0
  let prev = 0
  let k    = 0
  while k < 2
    let edge = 10 + 4*level + k
    let p   = -1
    let d02 = -1
    let d24 = -1
    meas tran p   when v(PULSE)=$&half rise=$&edge
    meas tran d02 trig v(SOUT) val=$&half rise=1 td=$&p targ v(SOUT) val=$&half rise=3 td=$&p
    meas tran d24 trig v(SOUT) val=$&half rise=3 td=$&p targ v(SOUT) val=$&half rise=5 td=$&p
    if p < 0 | d02 < 0 | d24 < 0
      echo "slope: SOUT edge missing at level $&level"
      quit 1
    end
    let d = d02 - d24
    if k = 1
      if abs(d - prev) > spread
        let spread = abs(d - prev)
      end
    end
    let prev = d
    let sum  = sum + d
    let k = k + 1
  end
  let delta[level] = sum/2
  let dps = delta[level]*1e12
  let vcl = vc3_at[level]
  echo "level: vc3 $&vcl  delta $&dps ps"
  let level = level + 1
end

* ------------------------------------------------------------------------------
* Balance point, gain and span
* ------------------------------------------------------------------------------
* The zero is interpolated between the two levels that bracket it. Without a
* bracket the end-point line is extrapolated, so the figure lands outside the
* window and its row fails with a number.
let found = 0
let zero  = 0
let gain  = 0
let level = 0
while level < levels - 1
  let d_a = delta[level]
  let d_b = delta[level + 1]
  if found = 0 & d_a*d_b <= 0 & d_a <> d_b
    let zero  = vc3_at[level] + 0.1*d_a/(d_a - d_b)
    let gain  = (d_b - d_a)/0.1
    let found = 1
  end
  let level = level + 1
end
let span = delta[8] - delta[0]
if found = 0
  let gain = span/0.8
  if gain = 0
    echo "slope: delta does not move with VC3"
    quit 1
  end
  let zero = 0.5 - delta[0]/gain
end

let vc3_zero_v        = zero
let delta_span_ps     = abs(span)*1e12
let gain_ps_per_v     = gain*1e12
let delta_low_ps      = delta[0]*1e12
let delta_high_ps     = delta[8]*1e12
let settle_spread_ps  = spread*1e12
let pulse_to_e0_ps    = pulse_to_e0*1e12
let vreg_trim_v       = vreg_700
let band_code         = code
echo "vc3_zero_v = $&vc3_zero_v"
echo "delta_span_ps = $&delta_span_ps"
echo "gain_ps_per_v = $&gain_ps_per_v"
echo "delta_low_ps = $&delta_low_ps"
echo "delta_high_ps = $&delta_high_ps"
echo "settle_spread_ps = $&settle_spread_ps"
echo "pulse_to_e0_ps = $&pulse_to_e0_ps"
echo "vreg_trim_v = $&vreg_trim_v"
echo "band_code = $&band_code"
quit 0
.endc

.end
