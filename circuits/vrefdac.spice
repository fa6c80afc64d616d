* ==============================================================================
* vrefdac.spice  6-bit R-2R coarse reference with buffer
* ==============================================================================
.subckt vrefdac VDD VSS C0 C1 C2 C3 C4 C5 VREFC

* ------------------------------------------------------------------------------
* Reference taps
* ------------------------------------------------------------------------------

* The top tap sits at 1.00 V + 64/63 x 0.45 V because an R-2R ladder reaches
* only 63/64 of its span, so code 63 lands on 1.45 V.
XRT  VDD  VHI  VSS sky130_fd_pr__res_xhigh_po w=1 l=8.1   $ 0.343 V drop, string 20 uA
XRM  VHI  VLO  VSS sky130_fd_pr__res_xhigh_po w=1 l=10.8  $ 0.457 V span
XRB  VLO  VSS  VSS sky130_fd_pr__res_xhigh_po w=1 l=23.6  $ 1.00 V tap
XCH  VHI  VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ holds the tap against ladder and VDD steps
XCL  VLO  VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ as XCH

* ------------------------------------------------------------------------------
* Bit switches
* ------------------------------------------------------------------------------

XI0  VDD VSS C0 S0 VHI VLO dacbit
XI1  VDD VSS C1 S1 VHI VLO dacbit
XI2  VDD VSS C2 S2 VHI VLO dacbit
XI3  VDD VSS C3 S3 VHI VLO dacbit
XI4  VDD VSS C4 S4 VHI VLO dacbit
XI5  VDD VSS C5 S5 VHI VLO dacbit

* ------------------------------------------------------------------------------
* R-2R ladder
* ------------------------------------------------------------------------------

XRE  L0   VLO  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294 $ 2R termination
XR0  S0   L0   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294 $ 2R, R = 1M against 20k taps keeps DNL low
XR1  S1   L1   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
XR2  S2   L2   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
XR3  S3   L3   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
XR4  S4   L4   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
XR5  S5   L5   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=294
XS01 L0   L1   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=147
XS12 L1   L2   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=147
XS23 L2   L3   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=147
XS34 L3   L4   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=147
XS45 L4   L5   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=147
XCF  L5   VSS      sky130_fd_pr__cap_mim_m3_1 w=5 l=5     $ 50 fF with R = 1M, filters VDD ripple

* ------------------------------------------------------------------------------
* Buffer bias
* ------------------------------------------------------------------------------

XRBI VDD  NB   VSS sky130_fd_pr__res_xhigh_po w=0.5 l=280 $ about 1 uA
XNB  NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Unity-gain buffer
* ------------------------------------------------------------------------------

XNT  TAIL NB   VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4 $ 4x bias, slews 0.45 V in 0.2 us
XN1  MIR  L5   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58  ps=8.58      $ lvt: room at 1.45 V
XN2  VREFC VREFC TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1  ad=1.16 as=1.16 pd=8.58  ps=8.58
XP1  MIR  MIR  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58      $ lvt: headroom at VDD 1.71 V
XP2  VREFC MIR VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2   ad=0.58 as=0.58 pd=4.58  ps=4.58
XCO  VREFC VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ dominant pole with the LDO pair gate, shunts VDD feedthrough
CwO  VREFC VSS 5f   $ est. wire

.ends vrefdac

* ------------------------------------------------------------------------------
* One bit: leg to VHI when the bit is set, to VLO otherwise
* ------------------------------------------------------------------------------

.subckt dacbit VDD VSS B S VHI VLO
XPI  BB   B    VDD VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNI  BB   B    VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPH  S    BB   VHI VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lvt: Ron about 1 % of 2R at 1.0 V
XPL  S    B    VLO VDD sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ as XPH
.ends dacbit
