* ==============================================================================
* pulsegen.spice  behavioural injection pulse generator
* ==============================================================================
.subckt pulsegen VDD VSS REF PULSE
BCOPY  copy VSS V = v(REF,VSS)
TDELAY copy VSS late VSS Z0=1k TD=180p
RLATE  late VSS 1k
BOUT   drive VSS V = v(VDD,VSS)*0.25*(1 + tanh(30*(v(REF,VSS) - 0.9)))*(1 - tanh(30*(v(late,VSS) - 0.9)))
ROUT   drive PULSE 1k
COUT   PULSE VSS 20f
.ends pulsegen
