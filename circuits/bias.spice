* ==============================================================================
* bias.spice  current reference, bandgap voltage and presets
* ==============================================================================
.subckt bias VDD VSS EN IBIAS PRE1 PRE2 PRE3 VREF

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------
XN1  IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ reference diode, copied by every consumer
XN2  PG    IBIAS NR    VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ K = 4 against XN1
XP1  PG    PG    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1   $ long L for supply rejection
XP2  IBIAS PG    VDD   VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1  NR    VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=66                                   $ positive tc offsets the mobility drift

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
XS1  KICK  ENB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weaker than XS2 at every corner
XS2  KICK  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3  PG    KICK  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XE1  ENB   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2  ENB   EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3  PG    EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4  IBIAS ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE5  KICK  ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Bandgap core
* ------------------------------------------------------------------------------

* The amplifier holds QA and QB equal, so VT ln 8 stands across XR0 and VREF
* is VBE plus 8.7 times that drop. High_po throughout, because the xhigh_po
* voltage coefficient lets the operating point solver settle at kilovolts.
XQ1  VSS   VSS   QA        sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2  VSS   VSS   QE        sky130_fd_pr__pnp_05v5_W0p68L0p68 m=8
XRA  VREF  QA    VSS       sky130_fd_pr__res_high_po w=0.35 l=309    $ 1.6 uA a branch
XRB  VREF  QB    VSS       sky130_fd_pr__res_high_po w=0.35 l=309
XR0  QB    QE    VSS       sky130_fd_pr__res_high_po w=0.35 l=35.4   $ VREF 1.227 to 1.245 V over the corners

* ------------------------------------------------------------------------------
* Bandgap amplifier and pass device
* ------------------------------------------------------------------------------
XGT  GT    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58  ps=4.58  m=2
XGA  GM    QB    GT    VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ lvt: QB falls to 0.6 V at 125 C
XGB  GO    QA    GT    VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGM  GM    GM    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58        $ long l for gain, line 3 mV/V
XGL  GO    GM    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58  ps=4.58
XGP  VREF  GO    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ lvt: 0.4 V headroom at 1.71 V
XCG  GO    VDD             sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ dominant pole, gate follows VDD
XCR  VREF  VSS             sky130_fd_pr__cap_mim_m3_1 w=16 l=16
CwR  VREF  VSS 5f   $ est. wire, to vrefdac and vcdl

* ------------------------------------------------------------------------------
* Bandgap start-up
* ------------------------------------------------------------------------------
XS4  KREF  ENB   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.12 as=0.12 pd=1.42 ps=1.42   $ weaker than XS5 at every corner
XS5  KREF  VREF  VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6  GO    KREF  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XE6  GO    EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ pass device off when off
XE7  KREF  ENB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Preset dividers
* ------------------------------------------------------------------------------
XR11 VREF  PRE1  VSS       sky130_fd_pr__res_high_po w=0.35 l=150    $ PRE = 0.75 VREF, about 0.93 V
XR12 PRE1  VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=450
XR21 VREF  PRE2  VSS       sky130_fd_pr__res_high_po w=0.35 l=150
XR22 PRE2  VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=450
XR31 VREF  PRE3  VSS       sky130_fd_pr__res_high_po w=0.35 l=150
XR32 PRE3  VSS   VSS       sky130_fd_pr__res_high_po w=0.35 l=450
XC1  PRE1  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC2  PRE2  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XC3  PRE3  VSS             sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
