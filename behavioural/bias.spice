* ==============================================================================
* bias.spice  behavioural bias and presets
* ==============================================================================
.subckt bias VDD VSS EN IBIAS PRE1 PRE2 PRE3 VREF
BVREF  VREF  VSS V = 1.24
BPRE1  PRE1  VSS V = 0.75*v(VREF,VSS)
BPRE2  PRE2  VSS V = 0.75*v(VREF,VSS)
BPRE3  PRE3  VSS V = 0.75*v(VREF,VSS)
RIBIAS IBIAS VSS 500k
.ends bias
