* ==============================================================================
* bandbank.spice  binary switched MIM bank on the ring nodes
* ==============================================================================
.subckt bandbank VSS N1 N2 N3 N4 N5 B0 B1 B2 B3
XB1 VSS N1 B0 B1 B2 B3 bandcell
XB2 VSS N2 B0 B1 B2 B3 bandcell
XB3 VSS N3 B0 B1 B2 B3 bandcell
XB4 VSS N4 B0 B1 B2 B3 bandcell
XB5 VSS N5 B0 B1 B2 B3 bandcell
.ends bandbank

* ------------------------------------------------------------------------------
* One node: 1-2-4-8 units, switch on the VSS side
* ------------------------------------------------------------------------------

.subckt bandcell VSS N B0 B1 B2 B3
XC0 N  BOT0 sky130_fd_pr__cap_mim_m3_1 w=1.2  l=1.2                                               $ unit, 3.6 fF
XC1 N  BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.2  l=2.55                                              $ 2 units
XC2 N  BOT2 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=2.55                                              $ 4 units
XC3 N  BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.55 l=5.25                                              $ 8 units
XS0 BOT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ Ron x C under 5 % of the period
XS1 BOT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ narrow: off-state drain load sets the top band
XS2 BOT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58        $ as XS1
XS3 BOT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ as XS1
.ends bandcell
