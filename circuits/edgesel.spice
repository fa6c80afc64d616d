* ==============================================================================
* edgesel.spice  token shift register and sample strobes
* ==============================================================================
.subckt edgesel VDD VSS CK PULSE W1 W2 W4

* clock phases
XC1P  CKN   CK    VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ the only load on SOUT, the same in every token state
XC1N  CKN   CK    VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P  CKP   CKN   VDD   VDD  sky130_fd_pr__pfet_01v8   w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2N  CKP   CKN   VSS   VSS  sky130_fd_pr__nfet_01v8   w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CwCKN CKN   VSS   4f                                                                                    $ est. wire
CwCKP CKP   VSS   4f                                                                                    $ est. wire

* arm latch, set by PULSE and cleared by token 0
XR1A  R1    T0    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR1B  ARM   ARMB  R1    VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR1C  ARM   T0    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1D  ARM   ARMB  VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR2A  R2    PULSE VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2B  ARMB  ARM   R2    VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XR2C  ARMB  PULSE VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ sets within the short PULSE
XR2D  ARMB  ARM   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* token register, master-slave flops on the rising CK edge
* ------------------------------------------------------------------------------
* token 0
XT0A  ARM   CKN   M0A   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static flops, tokens idle for most of the period
XT0B  ARM   CKP   M0A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM0P  M0B   M0A   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM0N  M0B   M0A   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH0A  F0A   M0B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH0B  M0A   CKN   F0A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH0C  M0A   CKP   F0B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH0D  F0B   M0B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0A  M0B   CKP   T0B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B  M0B   CKN   T0B   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ0P  T0    T0B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ0N  T0    T0B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0A  G0A   T0    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0B  T0B   CKP   G0A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0C  T0B   CKN   G0B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK0D  G0B   T0    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* token 1
XT1A  T0    CKN   M1A   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1B  T0    CKP   M1A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1P  M1B   M1A   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM1N  M1B   M1A   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1A  F1A   M1B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1B  M1A   CKN   F1A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1C  M1A   CKP   F1B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1D  F1B   M1B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A  M1B   CKP   T1B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B  M1B   CKN   T1B   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ1P  T1    T1B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ1N  T1    T1B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1A  G1A   T1    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1B  T1B   CKP   G1A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1C  T1B   CKN   G1B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1D  G1B   T1    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* token 2
XT2A  T1    CKN   M2A   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2B  T1    CKP   M2A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2P  M2B   M2A   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM2N  M2B   M2A   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2A  F2A   M2B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2B  M2A   CKN   F2A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2C  M2A   CKP   F2B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2D  F2B   M2B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A  M2B   CKP   T2B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B  M2B   CKN   T2B   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ2P  T2    T2B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ2N  T2    T2B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2A  G2A   T2    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2B  T2B   CKP   G2A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2C  T2B   CKN   G2B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2D  G2B   T2    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* token 3
XT3A  T2    CKN   M3A   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3B  T2    CKP   M3A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3P  M3B   M3A   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM3N  M3B   M3A   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3A  F3A   M3B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3B  M3A   CKN   F3A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3C  M3A   CKP   F3B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3D  F3B   M3B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3A  M3B   CKP   T3B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B  M3B   CKN   T3B   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ3P  T3    T3B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ3N  T3    T3B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3A  G3A   T3    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3B  T3B   CKP   G3A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3C  T3B   CKN   G3B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3D  G3B   T3    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* token 4
XT4A  T3    CKN   M4A   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4B  T3    CKP   M4A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4P  M4B   M4A   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4N  M4B   M4A   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4A  F4A   M4B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4B  M4A   CKN   F4A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4C  M4A   CKP   F4B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4D  F4B   M4B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4A  M4B   CKP   T4B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4B  M4B   CKN   T4B   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQ4P  T4    T4B   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQ4N  T4    T4B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4A  G4A   T4    VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4B  T4B   CKP   G4A   VDD  sky130_fd_pr__pfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4C  T4B   CKN   G4B   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4D  G4B   T4    VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* strobes, Wk = Tk and not CK
* ------------------------------------------------------------------------------
* strobe W1
XW1A  W1S   CKP   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ CKP leads the slave latch, so W falls before the token moves
XW1B  W1G   T1B   W1S   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW1C  W1G   CKP   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1D  W1G   T1B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1EP W1M   W1G   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XW1EN W1M   W1G   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1FP W1    W1M   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ flip-flop clock and pulse input
XW1FN W1    W1M   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* strobe W2
XW2A  W2S   CKP   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW2B  W2G   T2B   W2S   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW2C  W2G   CKP   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2D  W2G   T2B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2EP W2M   W2G   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XW2EN W2M   W2G   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2FP W2    W2M   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW2FN W2    W2M   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* strobe W4
XW4A  W4S   CKP   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW4B  W4G   T4B   W4S   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW4C  W4G   CKP   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW4D  W4G   T4B   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW4EP W4M   W4G   VDD   VDD  sky130_fd_pr__pfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XW4EN W4M   W4G   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW4FP W4    W4M   VDD   VDD  sky130_fd_pr__pfet_01v8   w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XW4FN W4    W4M   VSS   VSS  sky130_fd_pr__nfet_01v8   w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends edgesel
