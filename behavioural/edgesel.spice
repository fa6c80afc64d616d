* ==============================================================================
* edgesel.spice  behavioural edge selector
* ==============================================================================
.subckt edgesel VDD VSS CK PULSE W1 W2 W4
AIN    [CK PULSE] [dig_ck dig_pulse] bhv_adc
AZERO  zero bhv_zero
AARM   zero dig_ck dig_pulse zero arm armb bhv_dff
AT0    arm dig_ck zero zero t0 t0b bhv_dff
AT1    t0  dig_ck zero zero t1 t1b bhv_dff
AT2    t1  dig_ck zero zero t2 t2b bhv_dff
AT3    t2  dig_ck zero zero t3 t3b bhv_dff
AT4    t3  dig_ck zero zero t4 t4b bhv_dff
ACKB   dig_ck ckb bhv_inv
AW1    [t1 ckb] dig_w1 bhv_and
AW2    [t2 ckb] dig_w2 bhv_and
AW4    [t4 ckb] dig_w4 bhv_and
AOUT   [dig_w1 dig_w2 dig_w4] [W1 W2 W4] bhv_dac
.model bhv_zero d_pulldown
.ends edgesel
