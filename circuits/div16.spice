* ==============================================================================
* div16.spice  clock mux and four TSPC divide-by-2 stages
* ==============================================================================

* ------------------------------------------------------------------------------
* Divide-by-2: positive-edge TSPC flip-flop with its output fed back as D
* ------------------------------------------------------------------------------
.subckt div16_tspc VDD VSS CK RST O

* precharged input stage, transparent while CK is low
XP1  N1   O     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2  A    CK    N1   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.2  pd=2.58 ps=0.4
XN1  A    O     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* dynamic stage, precharged while CK is low
XP3  B    CK    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2  B    A     N2   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.2  pd=2.58 ps=0.4
XN3  N2   CK    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.29 pd=0.4  ps=2.58

* output stage, drives the next stage clock
XP4  O    B     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ next clock is about 6 fF
XN4  O    CK    N3   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.2  pd=2.58 ps=0.4
XN5  N3   B     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.29 pd=0.4  ps=2.58

* The reset pulls O low while the clock is held low, so every node is
* driven during a hold and the count restarts from a known state.
XN6  O    RST   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Keepers on the three nodes that float low. At ff and 125 C an off pfet of
* this stage leaks about 0.2 uA per um, enough to lift A, B or O past an nfet
* threshold within about 10 ns, and the last stages hold for up to 40 ns on the
* delay-line ring. Nodes that float high leak through nfets a thousand times
* less and need none.
XK1  B    O     N2   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ B low while O high; about 50 uA, a tenth of XN2
XK2  A    CK    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ A low while CK high; slow enough to let B evaluate
XK3  O    A     N3   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42   $ O low while CK low, through XN5

.ends div16_tspc

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
.subckt div16 VDD VSS CK0 CK1 SEL EN Q

* control inverters
XPS  SELB SEL   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNS  SELB SEL   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPE  ENB  EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE  ENB  EN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Input mux with enable: CK = (CK0 SELB + CK1 SEL) EN
* ------------------------------------------------------------------------------
XPA1 A    CK0   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ one small gate on SOUT
XPA2 A    SELB  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPA3 A    EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA1 A    CK0   NA1  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.2  pd=2.58 ps=0.4
XNA2 NA1  SELB  NA2  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.2  pd=0.4  ps=0.4
XNA3 NA2  EN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.29 pd=0.4  ps=2.58

XPB1 B    CK1   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB2 B    SEL   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB3 B    EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB1 B    CK1   NB1  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.2  pd=2.58 ps=0.4
XNB2 NB1  SEL   NB2  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.2  pd=0.4  ps=0.4
XNB3 NB2  EN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.2  as=0.29 pd=0.4  ps=2.58

XPC1 CK   A     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ drives the first stage clock
XPC2 CK   B     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNC1 CK   A     NC   VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.3  pd=3.58 ps=0.4
XNC2 NC   B     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.3  as=0.44 pd=0.4  ps=3.58

CwCK CK   VSS 2f                                                                                   $ est. wire

* ------------------------------------------------------------------------------
* Ripple of four divide-by-2 stages
* ------------------------------------------------------------------------------
XD1  VDD VSS CK  ENB O1 div16_tspc
XD2  VDD VSS O1  ENB O2 div16_tspc
XD3  VDD VSS O2  ENB O3 div16_tspc
XD4  VDD VSS O3  ENB O4 div16_tspc

* output buffer
XPQ1 QB   O4    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNQ1 QB   O4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPQ2 Q    QB    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ route to the logic
XNQ2 Q    QB    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends div16
