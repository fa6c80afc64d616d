* ==============================================================================
* vrefdac.spice  6-bit R-2R coarse reference on the bandgap
* ==============================================================================
.subckt vrefdac VDD VSS C0 C1 C2 C3 C4 C5 VREFC VREF

* ------------------------------------------------------------------------------
* Reference taps
* ------------------------------------------------------------------------------

* The string amplifier holds VFB at VREF, so every tap is a fixed fraction of
* the bandgap. VHI sits 64/63 of the span above VLO because an R-2R ladder
* reaches only 63/64 of its span.
XRM2 VHI  VFB  VSS sky130_fd_pr__res_high_po w=1 l=34.5    $ 0.22 V at 20 uA
XRM1 VFB  VLO  VSS sky130_fd_pr__res_high_po w=1 l=36.4    $ 0.235 V
XRB  VLO  VSS  VSS sky130_fd_pr__res_high_po w=1 l=156.3   $ 1.00 V tap
XCH  VHI  VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ holds the tap against ladder steps
XCL  VLO  VSS      sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ as XCH

* ------------------------------------------------------------------------------
* String amplifier and feed
* ------------------------------------------------------------------------------
XFT  FT   NB   VSS  VSS sky130_fd_pr__nfet_01v8     w=2  l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2   $ 2 uA tail
XFA  FM   VFB  FT   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFB  FG   VREF FT   VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFM  FM   FM   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ wide: low gate drop keeps the pair saturated
XFL  FG   FM   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFP  VHI  FG   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58       $ 20 uA feed, saturated at 0.25 V
XCC  FG   VHI      sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                              $ Miller, VHI is the second pole
CwF  VFB  VSS 2f   $ est. wire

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

XRE  L0   VLO  VSS sky130_fd_pr__res_high_po w=0.35 l=1020  $ 2R termination
XR0  S0   L0   VSS sky130_fd_pr__res_high_po w=0.35 l=1020  $ 2R of 1 Mohm against 10 kohm taps keeps DNL within 0.45 LSB
XR1  S1   L1   VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XR2  S2   L2   VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XR3  S3   L3   VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XR4  S4   L4   VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XR5  S5   L5   VSS sky130_fd_pr__res_high_po w=0.35 l=1020
XS01 L0   L1   VSS sky130_fd_pr__res_high_po w=0.35 l=510
XS12 L1   L2   VSS sky130_fd_pr__res_high_po w=0.35 l=510
XS23 L2   L3   VSS sky130_fd_pr__res_high_po w=0.35 l=510
XS34 L3   L4   VSS sky130_fd_pr__res_high_po w=0.35 l=510
XS45 L4   L5   VSS sky130_fd_pr__res_high_po w=0.35 l=510
XCF  L5   VSS      sky130_fd_pr__cap_mim_m3_1 w=5 l=5     $ 50 fF against the 0.5 Mohm ladder

* ------------------------------------------------------------------------------
* Buffer bias
* ------------------------------------------------------------------------------

XRBI VREF NB   VSS sky130_fd_pr__res_high_po w=0.35 l=640  $ 1 uA from VREF, so no tail follows VDD
XNB  NB   NB   VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Unity-gain buffer
* ------------------------------------------------------------------------------

* Two stages, so the amplifier's drains both sit one PMOS gate drop below VDD
* and its offset does not follow VDD. A 5T follower moved by 30 mV/V here.
XNT  TAIL NB   VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2
XN1  MIR  VB   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58     $ lvt: room at 1.45 V
XN2  BG   L5   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4   ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1  MIR  MIR  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2  BG   MIR  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO  VB   BG   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58     $ lvt: saturated at 0.26 V, code 63 at 1.71 V
XNO  VB   NB   VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58  m=4 $ 4 uA
XCM  BG   VB         sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCO  VB   VSS        sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ------------------------------------------------------------------------------
* Output filter
* ------------------------------------------------------------------------------

* The output stage pulls from VDD, so VB carries 3.7 mV of a 50 mV, 100 MHz
* supply disturbance. The filter takes it down before the LDO pair sees it.
XRO  VB   VREFC VSS     sky130_fd_pr__res_high_po w=0.35 l=51                                     $ 50 kohm
XCR  VSS  VREFC VSS VSS sky130_fd_pr__nfet_01v8   w=15   l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 2 pF MOS, corner at 1.6 MHz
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
