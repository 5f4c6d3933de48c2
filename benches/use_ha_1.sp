* sr16_ha_1 A to SUM with B driven by sr16 cells

* Liberty times the A arc with B on an ideal source. Here B comes from the outputs a
* multiplier gives it: sr16_and2_1 and sr16_inv_2 at each level, sr16_tie_1 HI and LO,
* three ha_1 on one and2_1 net, and an inv_2 net that also feeds an inv_2 and an and2_1.
* A rises at 0.5 ns and falls at 2.5 ns on a 50 ps (20-80%) ramp shared by every ha_1,
* and each SUM and COUT carries 5 fF. The delays run from 50% of A to 50% of SUM, and
* the post script python -m soundrows.char.inuse sets them against the shipped table
* at 50 ps and 5 fF.

.param slew=50p ramp={slew/0.6}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 2.5n {vdd} {2.5n+ramp} 0)

* B drivers with static inputs
xand1 vpwr vpwr vgnd vgnd vpwr vpwr b_and1 sr16_and2_1
xand0 vgnd vpwr vgnd vgnd vpwr vpwr b_and0 sr16_and2_1
xinv1 vgnd vgnd vgnd vpwr vpwr b_inv1 sr16_inv_2
xinv0 vpwr vgnd vgnd vpwr vpwr b_inv0 sr16_inv_2
xtie vgnd vgnd vpwr vpwr b_tie1 b_tie0 sr16_tie_1
xshr1 vpwr vpwr vgnd vgnd vpwr vpwr b_shr1 sr16_and2_1
xshr0 vgnd vpwr vgnd vgnd vpwr vpwr b_shr0 sr16_and2_1
xmix1 vgnd vgnd vgnd vpwr vpwr b_mix1 sr16_inv_2
xmix0 vpwr vgnd vgnd vpwr vpwr b_mix0 sr16_inv_2

* other loads on the mixed nets
xmix1i b_mix1 vgnd vgnd vpwr vpwr mix1y sr16_inv_2
xmix1a b_mix1 vpwr vgnd vgnd vpwr vpwr mix1x sr16_and2_1
xmix0i b_mix0 vgnd vgnd vpwr vpwr mix0y sr16_inv_2
xmix0a b_mix0 vpwr vgnd vgnd vpwr vpwr mix0x sr16_and2_1

* half adders, one a net except the shared nets, which carry three
xha_and1 a b_and1 vgnd vgnd vpwr vpwr c_and1 s_and1 sr16_ha_1
xha_and0 a b_and0 vgnd vgnd vpwr vpwr c_and0 s_and0 sr16_ha_1
xha_inv1 a b_inv1 vgnd vgnd vpwr vpwr c_inv1 s_inv1 sr16_ha_1
xha_inv0 a b_inv0 vgnd vgnd vpwr vpwr c_inv0 s_inv0 sr16_ha_1
xha_tie1 a b_tie1 vgnd vgnd vpwr vpwr c_tie1 s_tie1 sr16_ha_1
xha_tie0 a b_tie0 vgnd vgnd vpwr vpwr c_tie0 s_tie0 sr16_ha_1
xha_shr1 a b_shr1 vgnd vgnd vpwr vpwr c_shr1 s_shr1 sr16_ha_1
xha_shr1b a b_shr1 vgnd vgnd vpwr vpwr c_shr1b s_shr1b sr16_ha_1
xha_shr1c a b_shr1 vgnd vgnd vpwr vpwr c_shr1c s_shr1c sr16_ha_1
xha_shr0 a b_shr0 vgnd vgnd vpwr vpwr c_shr0 s_shr0 sr16_ha_1
xha_shr0b a b_shr0 vgnd vgnd vpwr vpwr c_shr0b s_shr0b sr16_ha_1
xha_shr0c a b_shr0 vgnd vgnd vpwr vpwr c_shr0c s_shr0c sr16_ha_1
xha_mix1 a b_mix1 vgnd vgnd vpwr vpwr c_mix1 s_mix1 sr16_ha_1
xha_mix0 a b_mix0 vgnd vgnd vpwr vpwr c_mix0 s_mix0 sr16_ha_1

* output loads
cc_and1 c_and1 0 5f
cs_and1 s_and1 0 5f
cc_and0 c_and0 0 5f
cs_and0 s_and0 0 5f
cc_inv1 c_inv1 0 5f
cs_inv1 s_inv1 0 5f
cc_inv0 c_inv0 0 5f
cs_inv0 s_inv0 0 5f
cc_tie1 c_tie1 0 5f
cs_tie1 s_tie1 0 5f
cc_tie0 c_tie0 0 5f
cs_tie0 s_tie0 0 5f
cc_shr1 c_shr1 0 5f
cs_shr1 s_shr1 0 5f
cc_shr1b c_shr1b 0 5f
cs_shr1b s_shr1b 0 5f
cc_shr1c c_shr1c 0 5f
cs_shr1c s_shr1c 0 5f
cc_shr0 c_shr0 0 5f
cs_shr0 s_shr0 0 5f
cc_shr0b c_shr0b 0 5f
cs_shr0b s_shr0b 0 5f
cc_shr0c c_shr0c 0 5f
cs_shr0c s_shr0c 0 5f
cc_mix1 c_mix1 0 5f
cs_mix1 s_mix1 0 5f
cc_mix0 c_mix0 0 5f
cs_mix0 s_mix0 0 5f

.tran 1p 4.5n

* A rising, where SUM falls with B high and rises with B low
.meas tran d_and_b1_ar trig v(a) val='vdd/2' rise=1 targ v(s_and1) val='vdd/2' fall=1
.meas tran d_and_b0_ar trig v(a) val='vdd/2' rise=1 targ v(s_and0) val='vdd/2' rise=1
.meas tran d_inv_b1_ar trig v(a) val='vdd/2' rise=1 targ v(s_inv1) val='vdd/2' fall=1
.meas tran d_inv_b0_ar trig v(a) val='vdd/2' rise=1 targ v(s_inv0) val='vdd/2' rise=1
.meas tran d_tie_b1_ar trig v(a) val='vdd/2' rise=1 targ v(s_tie1) val='vdd/2' fall=1
.meas tran d_tie_b0_ar trig v(a) val='vdd/2' rise=1 targ v(s_tie0) val='vdd/2' rise=1
.meas tran d_shared_b1_ar trig v(a) val='vdd/2' rise=1 targ v(s_shr1) val='vdd/2' fall=1
.meas tran d_shared_b0_ar trig v(a) val='vdd/2' rise=1 targ v(s_shr0) val='vdd/2' rise=1
.meas tran d_mixed_b1_ar trig v(a) val='vdd/2' rise=1 targ v(s_mix1) val='vdd/2' fall=1
.meas tran d_mixed_b0_ar trig v(a) val='vdd/2' rise=1 targ v(s_mix0) val='vdd/2' rise=1

* A falling
.meas tran d_and_b1_af trig v(a) val='vdd/2' fall=1 targ v(s_and1) val='vdd/2' rise=1
.meas tran d_and_b0_af trig v(a) val='vdd/2' fall=1 targ v(s_and0) val='vdd/2' fall=1
.meas tran d_inv_b1_af trig v(a) val='vdd/2' fall=1 targ v(s_inv1) val='vdd/2' rise=1
.meas tran d_inv_b0_af trig v(a) val='vdd/2' fall=1 targ v(s_inv0) val='vdd/2' fall=1
.meas tran d_tie_b1_af trig v(a) val='vdd/2' fall=1 targ v(s_tie1) val='vdd/2' rise=1
.meas tran d_tie_b0_af trig v(a) val='vdd/2' fall=1 targ v(s_tie0) val='vdd/2' fall=1
.meas tran d_shared_b1_af trig v(a) val='vdd/2' fall=1 targ v(s_shr1) val='vdd/2' rise=1
.meas tran d_shared_b0_af trig v(a) val='vdd/2' fall=1 targ v(s_shr0) val='vdd/2' fall=1
.meas tran d_mixed_b1_af trig v(a) val='vdd/2' fall=1 targ v(s_mix1) val='vdd/2' rise=1
.meas tran d_mixed_b0_af trig v(a) val='vdd/2' fall=1 targ v(s_mix0) val='vdd/2' fall=1

.end
