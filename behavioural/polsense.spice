* ==============================================================================
* polsense.spice  behavioural SOUT polarity sampler
* ==============================================================================
.subckt polsense VDD VSS SOUT PULSE POL
BPOL  POL  VSS V = v(VDD,VSS)
.ends polsense
