free-running ring at VREG 1.45 V with the fastest band's load
* ==============================================================================
* ring_top.sp  top of the band coverage, ring alone
* ==============================================================================
.param vdd=1.8
.param vreg_level=1.45
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/ring.spice
.include circuits/bandbank.spice
.include circuits/lvlshift.spice

.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

* ------------------------------------------------------------------------------
* Supplies and static controls
* ------------------------------------------------------------------------------

* VREG is held at the top of the window, so the figure is the ring's own
* frequency there and not the regulator's reach under load.
VDD    vdd   0     {vdd}
VREG   vreg  0     {vreg_level}
VINJ   inj   0     0
VPUL   pulse 0     0
VSLOPE vc3   0     0.9
VBAND0 b0    0     0
VBAND1 b1    0     0
VBAND2 b2    0     0
VBAND3 b3    0     0

* ------------------------------------------------------------------------------
* Ring and its next stages
* ------------------------------------------------------------------------------

* Loads: band bank at code 0 (every unit off, the fastest band) on N1 to N5,
* and the level shifter on N5 driving SOUT.
XRING  vreg  vdd   0     pulse inj   vc3   n1 n2 n3 n4 n5       ring
XBANK  0     n1    n2    n3    n4    n5    b0 b1 b2 b3          bandbank
XSHFT  vdd   0     n5    sout                                   lvlshift
CSOUT  sout  0     40f                                          $ est. wire and the five blocks on SOUT

* kick
.ic v(n1)=0 v(n2)={vreg_level} v(n3)=0 v(n4)={vreg_level}

* ------------------------------------------------------------------------------
* Period after settling
* ------------------------------------------------------------------------------

* The level shifter's input bias settles in about 10 ns, so 20 cycles are
* counted from 20 ns on. That still fits 60 ns down to about 570 MHz.
.tran 2p 60n 0 5p

.meas tran span     trig v(n5) val={vreg_level/2} td=20n rise=1 targ v(n5) val={vreg_level/2} td=20n rise=21
.meas tran freq_mhz param='20 / span / 1e6'
.meas tran draw     avg   i(vreg) from=20n to=60n
.meas tran vreg_ua  param='-draw * 1e6'
.meas tran swing_v  pp    v(n5)   from=20n to=60n

.end
