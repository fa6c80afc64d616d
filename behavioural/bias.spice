* ==============================================================================
* bias.spice  behavioural bias and presets
* ==============================================================================
.subckt bias VDD VSS EN IBIAS PRE1 PRE2 PRE3
BPRE1  PRE1  VSS V = 0.5*v(VDD,VSS)
BPRE2  PRE2  VSS V = 0.5*v(VDD,VSS)
BPRE3  PRE3  VSS V = 0.5*v(VDD,VSS)
RIBIAS IBIAS VSS 500k
.ends bias
