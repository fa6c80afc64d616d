* ==============================================================================
* acc.spice  behavioural charge accumulator
* ==============================================================================
.param acc1_ratio = 3    acc1_side = 148
.param acc2_ratio = 3    acc2_side = 70.6
.param acc3_ratio = 3    acc3_side = 70.6

.subckt acc VDD VSS DER P GEAR PRESET VPRE IB VC ratio=3 side=70.6
BPUMP VSS VC I = 1e-6*ratio*(1 + 7*(v(GEAR,VSS)>0.9))*(v(P,VSS)>0.9)*((v(DER,VSS)>0.9) ? -1 : 1)
CACC  VC VSS {10p*side*side/(70.6*70.6)}
SPRE  VC VPRE PRESET VSS bhv_sw
.ends acc
