* ==============================================================================
* bbpd.spice  behavioural bang-bang detector
* ==============================================================================
.subckt bbpd VDD VSS D CK PD
AIN  [D CK] [dig_d dig_ck] bhv_adc
AFF  dig_d dig_ck zero zero dig_q dig_qb bhv_dff
AOUT [dig_q] [PD] bhv_dac
AZERO zero bhv_zero
.model bhv_zero d_pulldown
.ends bbpd
