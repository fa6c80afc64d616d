* ==============================================================================
* ldo.spice  ring supply regulator with fine VC1 summing
* ==============================================================================
.subckt ldo VDD VSS EN VREFC VC1 PRE1 VREG VREF

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XEP  ENB  EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEN  ENB  EN   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEB  NB   ENB  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ bias rail low when off
XEG  GATE EN   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ pass device off when off

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XRB  VREF NR   VSS sky130_fd_pr__res_high_po w=0.35 l=537                                            $ 1.5 uA unit from VREF, so no tail follows VDD
XES  NR   EN   NB   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB  NB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58   $ wide: sinks saturate near 0.1 V

* ------------------------------------------------------------------------------
* OTA, main pair (VREG against VREFC)
* ------------------------------------------------------------------------------

* Both pairs have their own tails and a source resistor, and the fine pair
* is the main pair scaled by 1/8 in current with 8x the resistor,
* so the 1/8 ratio holds over the corners and over VC1 - PRE1 = +-0.4 V.
* Summing followers were tried first and left no headroom at VREG = 1.0 V.
XM1  MIR  VREG  SA  VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=2  ad=37.12 as=37.12 pd=256.58 ps=256.58 $ long l for ro, weak inversion
XM2  GATE VREFC SB  VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=2  ad=37.12 as=37.12 pd=256.58 ps=256.58
XT1  SA   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16    $ 24 uA, twice the gm for a faster VC1 step
XT2  SB   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=16
XR1  SA   SB   VSS sky130_fd_pr__res_xhigh_po w=0.5 l=7.45                                          $ half of 67k at twice the tail, so I x R stays 0.8 V
XC1  SA   SB       sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4                                         $ 16 pF, full gm from about 2 MHz

* ------------------------------------------------------------------------------
* OTA, fine pair (VC1 against PRE1)
* ------------------------------------------------------------------------------

XM3  MIR  PRE1 SC   VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2  ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide: source stays above 0.1 V at VC1 = 0.5 V
XM4  GATE VC1  SD   VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=2  ad=18.56 as=18.56 pd=128.58 ps=128.58
XT3  SC   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2     $ 3 uA, main tail / 8
XT4  SD   NB   VSS  VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=2
XR2  SC   SD   VSS sky130_fd_pr__res_xhigh_po w=0.5 l=59.6                                          $ 8 x R1
XC2  SC   SD       sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                          $ 2 pF, C1 / 8, same time constant

* ------------------------------------------------------------------------------
* OTA load
* ------------------------------------------------------------------------------

XP1  MIR  MIR  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ lvt: mirror node stays above the pairs
XP2  GATE MIR  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ w follows the current, to hold the DC loop gain

* ------------------------------------------------------------------------------
* Adaptive gate load
* ------------------------------------------------------------------------------

* A 1/20 replica of the pass device is closed into a diode through CX above
* a few MHz, so the gate sees 20/gm(pass) there and the loop gain does not
* fall with the load current. The gate pole moves up with the load.
XPR  X    GATE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ pass / 20
XRX  X    VSS  VSS sky130_fd_pr__res_xhigh_po w=1 l=18.9                                            $ 40k, X below 1.0 V at 0.5 mA
XCX  X    GATE     sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6                                         $ 2 pF

* ------------------------------------------------------------------------------
* Pass device and decoupling
* ------------------------------------------------------------------------------

XPS  VREG GATE VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=6 $ lvt: 0.5 mA at 0.26 V dropout
XCO  VREG VSS      sky130_fd_pr__cap_mim_m3_1 w=100 l=100                                           $ 20 pF
XCD  VSS  VREG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=40        $ 130 pF MOS under and beside the MIM
XCGV GATE VDD      sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                             $ 1 pF, gate follows VDD at 100 MHz
CwG  GATE VSS 10f   $ est. wire
CwR  VREG VSS 20f   $ est. wire

.ends ldo
