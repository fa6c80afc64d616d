* ==============================================================================
* ring.spice  five-stage lvt ring with injection switch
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

* ring nodes, run to the band bank included
Cw1  N1 VSS 2f   $ est. wire
Cw2  N2 VSS 2f   $ est. wire
Cw3  N3 VSS 2f   $ est. wire
Cw4  N4 VSS 2f   $ est. wire
Cw5  N5 VSS 2f   $ est. wire

* ------------------------------------------------------------------------------
* Injection switch
* ------------------------------------------------------------------------------

* N1 and N2 are opposite in phase, so the switch pulls a late ring and an early
* ring alike. Note that it also has a second stable point half a period away.
XNI  N1 GATE N2 VSS   sky130_fd_pr__nfet_01v8     w=0.8  l=0.15 ad=0.23 as=0.23 pd=2.18  ps=2.18   $ beta 0.39 early, 0.64 late

* ------------------------------------------------------------------------------
* Injection gate driver
* ------------------------------------------------------------------------------

* pulse gate
XPG1 PULSEB PULSE  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ NAND pull-up
XPG2 PULSEB INJ_EN VDD   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ NAND pull-up
XNG1 PULSEB PULSE  STACK VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ stacked pair, sharp fall
XNG2 STACK  INJ_EN VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ stacked pair, sharp fall

* slope bias, about 12 uA at VC3 1.4 V
XNB  SLOPE  VC3    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.12 as=0.12 pd=1.42  ps=1.42   $ lvt, still conducts at VC3 0.4 V
XPB  SLOPE  SLOPE  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.5  l=0.5  ad=0.15 as=0.15 pd=1.58  ps=1.58   $ mirror reference

* gate drive
XPS  STARVE SLOPE  VDD   VDD  sky130_fd_pr__pfet_01v8     w=8    l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16x mirror sets the gate slope
XPD  GATE   PULSEB STARVE VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ starved pull-up
XPF  GATE   PULSEB VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42   $ slope floor at low VC3
XND  GATE   PULSEB VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ fast release, holds gate low
CwG  GATE   VSS 1f   $ est. wire

.ends ring
