* ==============================================================================
* acc.spice  behavioural charge accumulator
* ==============================================================================
.subckt acc VDD VSS DER P GEAR PRESET VPRE IB VC
BPUMP VSS VC I = 3e-6*(1 + 7*(v(GEAR,VSS)>0.9))*(v(P,VSS)>0.9)*((v(DER,VSS)>0.9) ? -1 : 1)
CACC  VC VSS 10p
SPRE  VC VPRE PRESET VSS bhv_sw
.ends acc
