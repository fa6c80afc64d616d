* ==============================================================================
* bandbank.spice  behavioural binary band bank
* ==============================================================================
.subckt bandbank VSS N1 N2 N3 N4 N5 B0 B1 B2 B3
.param unit=0.6f
XS1 N1 VSS B0 B1 B2 B3 bank_node unit={unit}
XS2 N2 VSS B0 B1 B2 B3 bank_node unit={unit}
XS3 N3 VSS B0 B1 B2 B3 bank_node unit={unit}
XS4 N4 VSS B0 B1 B2 B3 bank_node unit={unit}
XS5 N5 VSS B0 B1 B2 B3 bank_node unit={unit}
.ends bandbank

.subckt bank_node N VSS B0 B1 B2 B3 unit=0.6f
C0 N x0 {unit}
C1 N x1 {2*unit}
C2 N x2 {4*unit}
C3 N x3 {8*unit}
S0 x0 VSS B0 VSS bhv_sw
S1 x1 VSS B1 VSS bhv_sw
S2 x2 VSS B2 VSS bhv_sw
S3 x3 VSS B3 VSS bhv_sw
.ends bank_node
