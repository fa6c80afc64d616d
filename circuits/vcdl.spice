* ==============================================================================
* vcdl.spice  current-starved delay line on its own rail
* ==============================================================================

* ------------------------------------------------------------------------------
* Delay cell: starved inverter, restoring inverter and finishers
* ------------------------------------------------------------------------------
.subckt vcdl_cell VDD VSS IN PBIAS NBIAS OUT

XPS  VP   PBIAS VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.4  as=0.58 pd=0.4  ps=4.58   $ long l for output resistance
XPI  S    IN    VP   VDD  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.17 pd=2.26 ps=0.4    $ lvt, so VP can fall low without starving the PMOS side
XNI  S    IN    VN   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.08 pd=1.42 ps=0.4
XNS  VN   NBIAS VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.9  l=0.5  ad=0.38 as=0.55 pd=0.4  ps=4.38

XPR  OUT  S     VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ threshold near VDD/2
XNR  OUT  S     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Once OUT has switched, the finishers drive S to the rail through the switch
* that is still on. S then starts every edge from the rail, so a short pulse
* is not shortened further by a half-settled node.
XPF  VP   OUT   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNF  VN   OUT   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends vcdl_cell

* ------------------------------------------------------------------------------
* Regulated rail of the line
* ------------------------------------------------------------------------------

* VDL = 1.21 VREF, about 1.5 V. A native NMOS follower carries the line, so a
* load step is met at once by its own gate drive and the amplifier trims only
* the DC level. Its gate sits 0.05 to 0.15 V below VDL, inside the
* amplifier's range at 1.71 V.
.subckt vcdl_rail VDD VSS VREF VDL

* bias
XRI  VREF RB   VSS      sky130_fd_pr__res_high_po   w=0.35 l=640                                      $ 1 uA from VREF
XNI  RB   RB   VSS VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58
XNT  RT   RB   VSS VSS  sky130_fd_pr__nfet_01v8     w=2    l=4    ad=0.58 as=0.58 pd=4.58  ps=4.58  m=16  $ 16 uA, VDL settles within 30 ns of a start

* amplifier

* XPC holds the drain of XPB one resistor drop below VDD, so the mirror stays
* balanced when VDD moves and the offset does not follow it. Without it VDL
* moved by 36 mV/V.
XNA  RC   VREF RT  VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB  VG   FB   RT  VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XPA  RM   RM   VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58
XRC  RM   RC   VSS      sky130_fd_pr__res_high_po   w=0.35 l=35                                       $ 0.28 V, cascode gate below RM
XPB  RY   RM   VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58
XPC  VG   RC   RY  VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=1    ad=9.28 as=9.28 pd=64.58 ps=64.58
XCG  VG   VSS           sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                       $ dominant pole

* follower, feedback and decoupling
XNP  VDD  VG   VDL VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58 m=6   $ native: no threshold to lose below VDD
XRT  VDL  FB   VSS      sky130_fd_pr__res_high_po   w=0.35 l=49.6                                     $ VDL 1.50 V at VREF 1.24 V
XRB  FB   VSS  VSS      sky130_fd_pr__res_high_po   w=0.35 l=235.4
XCD  VSS  VDL  VSS VSS  sky130_fd_pr__nfet_01v8     w=20   l=20   ad=5.8  as=5.8  pd=40.58 ps=40.58 m=3   $ 10 pF MOS decoupling
CwL  VDL  VSS 20f   $ est. wire, rail along the line

.ends vcdl_rail

* ------------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------------
.subckt vcdl VDD VSS IN VC2 K0 K1 K2 OSC OUT VREF

XRAIL VDD VSS VREF VDL vcdl_rail

* control inverters
XPO  OSCB OSC   VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNO  OSCB OSC   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK0 KB0  K0    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNK0 KB0  K0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK1 KB1  K1    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNK1 KB1  K1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK2 KB2  K2    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNK2 KB2  K2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bias: fixed current plus VC2 transconductor, summed in the NMOS diode
* ------------------------------------------------------------------------------

* Both currents scale with 2.5 + code resistor units, so the VC2 span keeps
* the same ratio at every code.

* fixed part from VDL
XRF3 VDL   RFC  VSS  sky130_fd_pr__res_high_po  w=0.35 l=181.4                                        $ 4 units of 47 kohm
XRF2 RFC   RFB  VSS  sky130_fd_pr__res_high_po  w=0.35 l=90.1
XRF1 RFB   RFA  VSS  sky130_fd_pr__res_high_po  w=0.35 l=44.5
XRF0 RFA   NBIAS VSS sky130_fd_pr__res_high_po  w=0.35 l=112.9
XSF3 RFC   K2   VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ shorts its units when the bit is 0
XSF2 RFB   K1   RFC  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSF1 RFA   K0   RFB  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* VC2 part, gate only on the accumulator node
XNV  PV    VC2  RVA  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt, so VC2 acts from about 0.5 V
XRV0 RVA   RVB  VSS  sky130_fd_pr__res_high_po  w=0.35 l=86.6                                        $ 2.5 units of 37 kohm
XRV1 RVB   RVC  VSS  sky130_fd_pr__res_high_po  w=0.35 l=33.9
XRV2 RVC   RVD  VSS  sky130_fd_pr__res_high_po  w=0.35 l=69.0
XRV3 RVD   VSS  VSS  sky130_fd_pr__res_high_po  w=0.35 l=139.3
XSV1 RVB   KB0  RVC  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSV2 RVC   KB1  RVD  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSV3 RVD   KB2  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPV  PV    PV   VDL  VDL  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58   $ wide, keeps PV high for XNV headroom
XPW  NBIAS PV   VDL  VDL  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diodes
XNB  NBIAS NBIAS VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42   $ cell sink is 4.5x

* PBIAS comes from a quarter-size replica of the cell, both switches on, so
* the PMOS current equals the NMOS current near the switching point of S.
XRNS RN    NBIAS VSS VSS  sky130_fd_pr__nfet_01v8     w=0.48 l=0.5  ad=0.1  as=0.14 pd=0.4  ps=1.54
XRNI PBIAS VDL  RN   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.08 pd=1.42 ps=0.4
XRPI PBIAS VSS  RP   VDL  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.08 pd=1.42 ps=0.4
XRPS RP    PBIAS VDL VDL  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=0.5  ad=0.1  as=0.15 pd=0.4  ps=1.58

* bias decoupling
XCP  VDL   PBIAS VDL VDL  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ holds PBIAS against gate kickback of the cells
XCN  VSS   NBIAS VSS VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58
CwPB PBIAS VSS 5f                                                                                  $ est. wire
CwNB NBIAS VSS 5f                                                                                  $ est. wire

* ------------------------------------------------------------------------------
* Input mux: IN when OSC=0, loop-back from YB when OSC=1
* ------------------------------------------------------------------------------
XPA1 A    IN    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA2 A    OSCB  VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA1 A    IN    NA   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA2 NA   OSCB  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XPB1 B    YB    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB2 B    OSC   VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB1 B    YB    NB   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB2 NB   OSC   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XPX1 X    A     VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPX2 X    B     VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNX1 X    A     NX   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNX2 NX   B     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

CwYB YB   VSS 3f                                                                                   $ est. wire, loop-back to the mux

* ------------------------------------------------------------------------------
* Starved cells
* ------------------------------------------------------------------------------

* An inverter after every cell swaps the starved device for every edge, so
* PMOS and NMOS starving errors cancel in pairs and never add up along the line.

XC1  VDL VSS X   PBIAS NBIAS R1  vcdl_cell
XPM1  M1   R1    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM1  M1   R1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC2  VDL VSS M1  PBIAS NBIAS R2  vcdl_cell
XPM2  M2   R2    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM2  M2   R2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC3  VDL VSS M2  PBIAS NBIAS R3  vcdl_cell
XPM3  M3   R3    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM3  M3   R3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC4  VDL VSS M3  PBIAS NBIAS R4  vcdl_cell
XPM4  M4   R4    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM4  M4   R4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC5  VDL VSS M4  PBIAS NBIAS R5  vcdl_cell
XPM5  M5   R5    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM5  M5   R5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC6  VDL VSS M5  PBIAS NBIAS R6  vcdl_cell
XPM6  M6   R6    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM6  M6   R6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC7  VDL VSS M6  PBIAS NBIAS R7  vcdl_cell
XPM7  M7   R7    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM7  M7   R7    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC8  VDL VSS M7  PBIAS NBIAS R8  vcdl_cell
XPM8  M8   R8    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM8  M8   R8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC9  VDL VSS M8  PBIAS NBIAS R9  vcdl_cell
XPM9  M9   R9    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNM9  M9   R9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XC10 VDL VSS M9  PBIAS NBIAS YB  vcdl_cell

* ------------------------------------------------------------------------------
* Level shifter and output driver on VDD
* ------------------------------------------------------------------------------
XPZ  YC   YB    VDL  VDL  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNZ  YC   YB    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLA  LP   YB    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ overpowers XLC with the rail as gate drive
XLB  LQ   YC    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XLC  LP   LQ    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLD  LQ   LP    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPY  OUT  LQ    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ 10 fF load in about 40 ps
XNY  OUT  LQ    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends vcdl
