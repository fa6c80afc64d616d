supply rejection of the ring supply, VDD 50 mV below and above the corner
* ==============================================================================
* supply.sp  VREG line sensitivity with the running ring
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/bias.spice
.include circuits/vrefdac.spice
.include circuits/ldo.spice
.include circuits/ring.spice
.include circuits/bandbank.spice

.param vdd   = 1.8

.options method=trap

* ------------------------------------------------------------------------------
* Supply, low then high, through its source impedance
* ------------------------------------------------------------------------------
VSUP    SUP    0      pwl(0 {vdd-0.05} 3000n {vdd-0.05} 3200n {vdd+0.05})
RSUP    SUP    VDD    1

* ------------------------------------------------------------------------------
* Reference, DAC at mid code, LDO and free-running ring at band 8
* ------------------------------------------------------------------------------
XBIAS   VDD 0 VDD IB PRE1 PRE2 PRE3 VREF                    bias
XDAC    VDD 0 0 0 0 0 0 VDD VREFC VREF                      vrefdac
XLDO    VDD 0 VDD VREFC PRE1 PRE1 VREG VREF                 ldo
XRING   VREG VDD 0 0 0 PRE3 N1 N2 N3 N4 N5                  ring
XBANK   0 N1 N2 N3 N4 N5 0 0 0 VDD                          bandbank
CLS     N5 0 10f   $ level shifter input and tap route

* VC1 is tied to PRE1, the state of ACC1 in preset, so the fine term is zero
* and VREG follows VREFC alone. The ring nodes start from alternate rails,
* because from its balanced operating point the ring draws crowbar current
* that the regulator cannot supply and it never starts. The regulator takes
* up to 3 us to settle under the running ring, so each level is held that long.
.ic v(n1)=0 v(n2)=1.2 v(n3)=0 v(n4)=1.2

.tran 20p 6200n 0 40p

.control
run

* ------------------------------------------------------------------------------
* Mean levels over the last 100 ns at each supply
* ------------------------------------------------------------------------------
meas tran vreg_low   avg v(vreg)  from=2900n to=3000n
meas tran vreg_high  avg v(vreg)  from=6100n to=6200n
meas tran vrefc_low  avg v(vrefc) from=2900n to=3000n
meas tran vrefc_high avg v(vrefc) from=6100n to=6200n
meas tran vref_low   avg v(vref)  from=2900n to=3000n
meas tran vref_high  avg v(vref)  from=6100n to=6200n
meas tran vreg_mid   avg v(vreg)  from=2800n to=2900n
meas tran swing_low  pp  v(n5)    from=2900n to=3000n
meas tran swing_high pp  v(n5)    from=6100n to=6200n

* a stopped ring draws no current and would flatter the regulator
if swing_low < 0.6 | swing_high < 0.6
  echo "supply: ring not running"
  quit 1
end

* VREG still moving before the step means the window is too early
let drift = abs(vreg_low - vreg_mid)*1000
if drift > 0.5
  echo "supply: VREG not settled before the step, $&drift mV in 100 ns"
  quit 1
end

let span = 0.1
let vreg_line_mv_per_v  = 1000*(vreg_high - vreg_low)/span
let vrefc_line_mv_per_v = 1000*(vrefc_high - vrefc_low)/span
let vref_line_mv_per_v  = 1000*(vref_high - vref_low)/span
let vreg_v = vreg_low
echo "vreg_line_mv_per_v = $&vreg_line_mv_per_v"
echo "vrefc_line_mv_per_v = $&vrefc_line_mv_per_v"
echo "vref_line_mv_per_v = $&vref_line_mv_per_v"
echo "vreg_v = $&vreg_v"
echo "vref_v = $&vref_low"
quit 0
.endc

.end
