* ==============================================================================
* ring.spice  five-stage lvt ring, injection switch and slope control
* ==============================================================================
.subckt ring VREG VDD VSS PULSE INJ_EN VC3 N1 N2 N3 N4 N5

* ------------------------------------------------------------------------------
* Ring stages
* ------------------------------------------------------------------------------

* stage 1
XP1  N2 N1 VREG VREG  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt: overdrive at VREG 1.0 V
XN1  N2 N1 VSS  VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.2  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ l 0.2: drive per fF sets bank range

* stage 2
XP2  N3 N2 VREG VREG  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 700 MHz at band 7, VREG 1.19 V
XN2  N3 N2 VSS  VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.2  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as stage 1

* stage 3
XP3  N4 N3 VREG VREG  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as stage 1
XN3  N4 N3 VSS  VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.2  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as stage 1

* stage 4
XP4  N5 N4 VREG VREG  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as stage 1
XN4  N5 N4 VSS  VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.2  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as stage 1

* stage 5
XP5  N1 N5 VREG VREG  sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as stage 1
XN5  N1 N5 VSS  VSS   sky130_fd_pr__nfet_01v8_lvt w=3    l=0.2  ad=0.87 as=0.87 pd=6.58  ps=6.58   $ as stage 1

* ------------------------------------------------------------------------------
* Injection switch
* ------------------------------------------------------------------------------

* N1 and N2 are opposite in phase, so the switch pulls a late ring and an early
* ring alike. Note that it also has a second stable point half a period away.
XNI  N1 GATE N2 VSS   sky130_fd_pr__nfet_01v8     w=0.7  l=0.15 ad=0.20 as=0.20 pd=1.98  ps=1.98   $ fraction 0.6 to 0.7 at tt with the stretched gate

* ------------------------------------------------------------------------------
* Injection gate driver
* ------------------------------------------------------------------------------

* pulse gate
XPG1 PULSEB PULSE  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ NAND pull-up, 1.5 for the drawn PULSEB
XPG2 PULSEB INJ_EN VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ NAND pull-up
XNG1 PULSEB PULSE  STACK VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ stacked pair, sharp fall
XNG2 STACK  INJ_EN VSS   VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ stacked pair, sharp fall

* The gate is held on past the pulse until a hold node discharges, so that the
* switch spans the N1-N2 crossing for an early ring as well as a late one. The
* drawn GHOLD carries about 8 fF of wiring, more than the 2.8 fF capacitor of
* the first cut, so the wiring now holds the node and the capacitor is gone.
XGP  GHOLD  PULSEB VDD   VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ charges the drawn node within the pulse
XGN  GHOLD  NREF   VSS   VSS  sky130_fd_pr__nfet_01v8     w=7.5  l=1    ad=2.175 as=2.175 pd=15.58  ps=15.58   $ 7.5x the reference, gate on for 0.4 ns at tt
XGI1 GHB    GHOLD  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ trip point near VDD/2, twice the first cut for the drawn GHB
XGI2 GHB    GHOLD  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XGD1 GATE   GHB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ gate edge near 50 ps into the switch
XGD2 GATE   GHB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ holds the gate low between pulses

* ------------------------------------------------------------------------------
* Slope controller
* ------------------------------------------------------------------------------

* reference current, about 5 uA
XRR  VDD    NREF   VSS        sky130_fd_pr__res_xhigh_po  w=0.35 l=32                                          $ about 230 kohm
XNR  NREF   NREF   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ diode, long l for matching

* balance reference, VDD/2
XRV1 VDD    VREF   VSS        sky130_fd_pr__res_xhigh_po  w=0.35 l=60                                          $ about 440 kohm, 2 uA
XRV2 VREF   VSS    VSS        sky130_fd_pr__res_xhigh_po  w=0.35 l=60                                          $ equal half

* VC3 against VREF. VC3 drives the B side, so delta rises with VC3. ACC3
* lowers VC3 on DER3 = 1, and the slope loop then has negative feedback.
XNT  TAIL   NREF   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 5 uA tail
XDA  BPA    VREF   TAIL  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ weak pair, steers over about 0.4 V
XDB  BPB    VC3    TAIL  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as XDA
XLA  BPA    BPA    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ diode load, long l for matching
XLB  BPB    BPB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as XLA

* branch currents to sink bias
XMA  BNA    BPA    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ 1:1 of XLA
XMB  BNB    BPB    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ 1:1 of XLB
XKA  BNA    BNA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ diode for the sinks
XKB  BNB    BNB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.15 as=0.15 pd=1.58  ps=1.58   $ diode for the sinks
XCA  BNA    VSS    sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2                                                     $ about 11 fF, holds the bias against drain kicks
XCB  BNB    VSS    sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2                                                     $ as XCA

* post-pulse window, set by the pulse. At 500 MHz both paths act before E0 in
* the first ring period after the pulse, so the window must reach the second,
* after E0, or the slope control has no authority on delta. The drawn WHOLD
* carries about 10 fF of wiring beside its capacitor, and the window lasts
* 2.45 ns at tt.
XWP  WHOLD  PULSEB VDD   VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58   $ charges the drawn node within the pulse
XWN  WHOLD  NREF   VSS   VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 10 uA discharge sets the length
XCW  WHOLD  VSS    sky130_fd_pr__cap_mim_m3_1 w=1 l=1                                                         $ about 2.8 fF
XWI1 EXPIRED WHOLD VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, slow edge is fine here
XWI2 EXPIRED WHOLD VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* The window closes only while N2 and N5 are both high, a phase in which
* neither path acts, so it never cuts a pair of corrections in half. WIN is
* dynamic for the few nanoseconds it is high.
XWS  WIN    PULSEB VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ opens the window in the pulse
XWE1 WIN    EXPIRED WE1  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ on top, shields WIN from the ring nodes
XWE2 WE1    N2     WE2   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum load on the ring
XWE3 WE2    N5     VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum load on the ring

* Speed path: extra pull-down on the falling N4 while N1 is high. Hold path:
* pull-down on N3 while N4 is still high, which delays the rising N3. Each
* acts on one edge only, one stage apart, inside the same window.
XSA1 N4     N1     SA1   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, every fF on the ring costs band range
XSA2 SA1    WIN    SA2   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ window switch
XSA3 SA2    BNA    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 2x branch A, up to 10 uA
XSB1 N3     N4     SB1   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ minimum, as XSA1
XSB2 SB1    WIN    SB2   VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ window switch
XSB3 SB2    BNB    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29 as=0.29 pd=2.58  ps=2.58   $ 2x branch B, up to 10 uA

.ends ring
